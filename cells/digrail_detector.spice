* Digrail RC transient detector

.subckt digrail_detector VDD VSS TRIGL

* Detector capacitor, a MIM stack with TRIGL on the middle plate
XCD TRIGL VDD sky130_fd_pr__cap_mim_m3_1 w=8.6 l=27.9 $ half of 1 pF with XCD2, VDD on the metal3 below so that the bottom plate's load to the substrate and to the devices under it falls on VDD and not on TRIGL
XCD2 VDD TRIGL sky130_fd_pr__cap_mim_m3_2 w=8.6 l=27.9 $ other half, 981.8 fF together at tt as for one 22 by 22 um plate, TRIGL on the metal4 between both VDD plates, which screens it so that little besides XCT loads TRIGL against VSS

* Detector resistor
XRD TRIGL VSS VSS sky130_fd_pr__res_high_po w=0.69 l=60 $ 29 kohm at tt, which with XCD's 0.98 pF and XCT's 0.4 to 1.0 pF gives a tau of 40 to 57 ns

* Trigger divider, a PMOS in accumulation with its n-well on VSS
XCT VSS TRIGL VSS VSS sky130_fd_pr__pfet_01v8 l=2 w=60 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74 $ 120 um2 of gate gives 0.9 to 1.0 pF once TRIGL passes 0.5 V, so TRIGL takes about half of an edge, and 0.4 pF at idle, in four fingers of 15 um across the leaf

.ends digrail_detector
