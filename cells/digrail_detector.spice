* Digrail RC transient detector

.subckt digrail_detector VDD VSS TRIGL

* Detector capacitor
XCD VDD TRIGL sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, large against the gate and junction load on TRIGL

* Detector resistor
XRD TRIGL VSS VSS sky130_fd_pr__res_high_po w=0.69 l=60 $ 29 kohm gives tau of 29 ns with 1 pF

* Trigger divider, a PMOS in accumulation with its n-well on VSS
XCT VSS TRIGL VSS VSS sky130_fd_pr__pfet_01v8 l=2 w=60 nf=12 ad=8.7 as=10.15 pd=69.48 ps=81.06 $ 120 um2 of gate gives 1 pF once TRIGL passes 0.5 V, so TRIGL takes half of an edge, and 0.4 pF at idle

.ends digrail_detector
