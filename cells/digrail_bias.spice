* Digrail mid-rail bias

.subckt digrail_bias VDD VSS MID VG2

* Upper divider half, four equal segments, each drawn as sixteen 55 um pieces
XRU1 VDD U1 VSS sky130_fd_pr__res_high_po w=0.35 l=880 $ four segments make a half of 3.5 Mohm, so the divider draws about 0.47 uA at 3.3 V
XRU2 U1 U2 VSS sky130_fd_pr__res_high_po w=0.35 l=880 $ segment, interdigitated with the lower half
XRU3 U2 U3 VSS sky130_fd_pr__res_high_po w=0.35 l=880 $ equal segment, so the halves match when interdigitated
XRU4 U3 MID VSS sky130_fd_pr__res_high_po w=0.35 l=880 $ equal segment, so the halves match when interdigitated

* Lower divider half, drawn the same way and interdigitated with the upper
XRL1 MID L1 VSS sky130_fd_pr__res_high_po w=0.35 l=880 $ equal to the upper half, so MID is VDD/2
XRL2 L1 L2 VSS sky130_fd_pr__res_high_po w=0.35 l=880 $ equal segment, so the halves match when interdigitated
XRL3 L2 L3 VSS sky130_fd_pr__res_high_po w=0.35 l=880 $ equal segment, so the halves match when interdigitated
XRL4 L3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=880 $ equal segment, so the halves match when interdigitated

* Upper ratio capacitor, 6.0 pF of upper MIM plates over the lower ones
* XPS ties VG2 to MID on a ramp, so the VG2 lift below and the upper clamp device's gate-drain
* capacitance count toward VDD with these. The upper side is therefore 2 pF short of the lower
* side, so that the tied node stays balanced and a ramp ends with MID near VDD/2.
XCU1 VDD MID sky130_fd_pr__cap_mim_m3_2 w=39.8 l=56.14 $ 4.50 pF, the left column over XCL1 up to 1.34 um from the VSS strip and the top edge
XCU2 VDD MID sky130_fd_pr__cap_mim_m3_2 w=19.04 l=39 $ 1.50 pF, narrowed over XCL2 so that the upper side makes 6.0 pF

* Gate lift
XCG VDD VG2 sky130_fd_pr__cap_mim_m3_1 w=67.28 l=14.68 $ 2.0 pF, about half of VG2's load, so a 100 ps edge lifts VG2 to about two thirds of VDD while XPD is still open

* Lower ratio capacitor, 8.0 pF of lower MIM plates, equal to the upper side with the lift
* MID's drift while the latch holds sets 8 pF a side. At 4 pF a side MID drifts half a volt
* and the tail of an HBM discharge is lost.
XCL1 MID VSS sky130_fd_pr__cap_mim_m3_1 w=39.8 l=58.52 $ 4.69 pF, the left column's full height, holds MID against latched-state loads
XCL2 MID VSS sky130_fd_pr__cap_mim_m3_1 w=19.04 l=40.24 $ 1.55 pF, under XCU2 and as wide
XCL3 MID VSS sky130_fd_pr__cap_mim_m3_1 w=21.665 l=40.24 $ 1.76 pF, narrowed so that the lower side makes 8.0 pF

.ends digrail_bias
