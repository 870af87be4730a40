* Digrail RC transient detector

.subckt digrail_detector VDD VSS TRIGL

* Detector capacitor
XCD VDD TRIGL sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, large against the gate and junction load on TRIGL

* Detector resistor
XRD TRIGL VSS VSS sky130_fd_pr__res_high_po w=0.69 l=60 $ 29 kohm gives tau of 29 ns with 1 pF

.ends digrail_detector
