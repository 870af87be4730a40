* Digrail mid-rail bias

.subckt digrail_bias VDD VSS MID VG2

* Upper divider half, four equal segments, each drawn as eight 55 um pieces
XRU1 VDD U1 VSS sky130_fd_pr__res_high_po w=0.35 l=440 $ four segments make a half of about 1.7 Mohm, under 1 uA at 3.3 V
XRU2 U1 U2 VSS sky130_fd_pr__res_high_po w=0.35 l=440 $ segment, interdigitated with the lower half
XRU3 U2 U3 VSS sky130_fd_pr__res_high_po w=0.35 l=440 $ equal segment, so the halves match when interdigitated
XRU4 U3 MID VSS sky130_fd_pr__res_high_po w=0.35 l=440 $ equal segment, so the halves match when interdigitated

* Lower divider half, drawn the same way and interdigitated with the upper
XRL1 MID L1 VSS sky130_fd_pr__res_high_po w=0.35 l=440 $ equal to the upper half, so MID is VDD/2
XRL2 L1 L2 VSS sky130_fd_pr__res_high_po w=0.35 l=440 $ equal segment, so the halves match when interdigitated
XRL3 L2 L3 VSS sky130_fd_pr__res_high_po w=0.35 l=440 $ equal segment, so the halves match when interdigitated
XRL4 L3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=440 $ equal segment, so the halves match when interdigitated

* Upper ratio capacitor, 6 pF in three units
* XPS ties VG2 to MID on a ramp, so the VG2 lift below and the upper clamp device's gate-drain
* capacitance count toward VDD with these. Take one unit off the upper side so that the tied node
* stays balanced and a ramp ends with MID near VDD/2.
XCU1 VDD MID sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF unit, holds MID against latched-state loads
XCU2 VDD MID sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ equal 2 pF unit, with the lift and the clamp's gate-drain capacitance it matches the lower side on a ramp
XCU3 VDD MID sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ equal 2 pF unit, with the lift and the clamp's gate-drain capacitance it matches the lower side on a ramp

* Upper gate lift, in the place of the fourth upper unit
XCU4 VDD VG2 sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, about half of VG2's load, so the edge lifts VG2 toward 0.75 VDD while XPD is still open

* Lower ratio capacitor
XCL1 MID VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ equal to the upper units, so a fast edge splits at VDD/2
XCL2 MID VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ equal 2 pF unit, so both sides of MID match
XCL3 MID VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ equal 2 pF unit, so both sides of MID match
XCL4 MID VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ equal 2 pF unit, so both sides of MID match

.ends digrail_bias
