* Digrail clamp stack

.subckt digrail_clamp VDD VSSC VSS X VG1 VG2

* Upper clamp device, in deep n-well with its body on X
XMU VDD VG2 X X sky130_fd_pr__nfet_01v8 m=4 l=0.15 w=600 nf=120 ad=99 as=100.45 pd=639.6 ps=650.18 $ 2400 um, drawn as four rows of 120 fingers of 5 um, so that the stack holds the pad near 2.6 V at 1 A and ss_hot, under the 4.5 V limit, and this device under 4.0 V from 25 ns at 2 A

* Lower clamp device
XML X VG1 VSSC VSS sky130_fd_pr__nfet_01v8 m=4 l=0.15 w=600 nf=120 ad=99 as=100.45 pd=639.6 ps=650.18 $ equal to the upper device and drawn the same way, so X splits the rail in idle

* Lower gate lift, its capm2 top plate on VG1 over the metal4 VDD sheet
* 729 um2 or 1.53 pF at tt against about 2.1 pF of other load on VG1 in idle, a
* coupling ratio of 0.42, so a 100 ps edge lifts VG1 past 1.5 V, while stage 2's
* pull-down holds a 1 V bounce edge on VG1 to about 0.25 V. The plates are 21.4 um
* long, the sheet's height below its bus via3, and lie left to right between the
* via3 lines that feed the sheet.
XCG1 VG1 VDD sky130_fd_pr__cap_mim_m3_2 w=3.325 l=21.4 $ narrowed so that the ten plates make 729 um2
XCG2 VG1 VDD sky130_fd_pr__cap_mim_m3_2 w=3.35 l=21.4 $ the room between two via3 lines of the VDD sheet, 5 nm less on Magic's grid
XCG3 VG1 VDD sky130_fd_pr__cap_mim_m3_2 w=3.355 l=21.4 $ the room between two via3 lines of the VDD sheet
XCG4 VG1 VDD sky130_fd_pr__cap_mim_m3_2 w=3.355 l=21.4 $ the room between two via3 lines of the VDD sheet
XCG5 VG1 VDD sky130_fd_pr__cap_mim_m3_2 w=3.355 l=21.4 $ the room between two via3 lines of the VDD sheet
XCG6 VG1 VDD sky130_fd_pr__cap_mim_m3_2 w=3.355 l=21.4 $ the room between two via3 lines of the VDD sheet
XCG7 VG1 VDD sky130_fd_pr__cap_mim_m3_2 w=3.355 l=21.4 $ the room between two via3 lines of the VDD sheet
XCG8 VG1 VDD sky130_fd_pr__cap_mim_m3_2 w=3.355 l=21.4 $ the room between two via3 lines of the VDD sheet
XCG9 VG1 VDD sky130_fd_pr__cap_mim_m3_2 w=3.355 l=21.4 $ the room between two via3 lines of the VDD sheet
XCG10 VG1 VDD sky130_fd_pr__cap_mim_m3_2 w=3.91 l=21.4 $ the room from the last via3 line to the sheet's right edge

.ends digrail_clamp
