* Digrail clamp stack

.subckt digrail_clamp VDD VSSC VSS X VG1 VG2

* Upper clamp device, in deep n-well with its body on X
XMU VDD VG2 X X sky130_fd_pr__nfet_01v8 m=24 l=0.15 w=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ 2400 um carries 1 A at about 2.6 V at ss_hot, against a 4.1 V budget

* Lower clamp device
XML X VG1 VSSC VSS sky130_fd_pr__nfet_01v8 m=24 l=0.15 w=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ equal to the upper device, so X splits the rail in idle

* Deep n-well junctions of the upper device
CJPW X VDD 1.2p $ estimated p-well to deep n-well junction
CJNW VDD VSS 0.4p $ estimated deep n-well to substrate junction

* Clamp bus wires
CWVG1 VG1 VSS 150f $ estimated gate bus of the lower device
CWVG2 VG2 VSS 150f $ estimated gate bus of the upper device
CWX X VSS 100f $ estimated middle bus
CWVDD VDD VSS 200f $ estimated rail bus
CWVSSC VSSC VSS 200f $ estimated clamp ground bus

.ends digrail_clamp
