* Digrail latch and release feedback

.subckt digrail_feedback VSS TRIGL VG1 REL

* Latch path
XND VG1 VG1 TRIGL VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds TRIGL one threshold below VG1 against the detector resistor

* Release shunt
XNS VG1 REL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=4 ad=6.6 as=9.5 pd=41.32 ps=61.9 $ overcomes stage 2 once REL nears VG1, at every corner

* Release timer
XRR VG1 REL VSS sky130_fd_pr__res_high_po w=0.35 l=795.6 $ 793 kohm at tt, which with the stack's 3.90 pF holds tau at 3.09 us
XCR REL VSS sky130_fd_pr__cap_mim_m3_1 w=38.72 l=25.26 $ 1.98 pF over the whole leaf, REL on its top plate so that the VSS sheet below shields it
XCR2 VSS REL sky130_fd_pr__cap_mim_m3_2 w=38.72 l=24.66 $ 1.93 pF stacked on XCR, REL on its bottom plate so that its VSS top plate shields REL from above, and with XCR a tau of 3 us keeps the shunt off through an unpowered discharge

* Low-supply hold
XRB VG1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=17 $ 8.5 kohm at tt holds VG1 near 0.17 V against the lift's coupling current on a 500 ns ramp at sf_hot, and no lower so that stage 2 still holds the latch in the tail of an HBM discharge at fs_cold

.ends digrail_feedback
