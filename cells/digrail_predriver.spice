* Digrail stacked predriver

.subckt digrail_predriver VDD VSS MID TRIGL VG1 VG2 X A AL BL BH

* Stage 1 ratioed inverter
XP1 A MID VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak load, sets the trip point on TRIGL
XN1C A MID AL AL sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ cascode, in deep n-well, equal to XN1 so the split holds
XN1 AL TRIGL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ trigger input, 3 um puts the trip point at 0.75 to 0.85 V

* Stage 2 inverter
XP2 BH A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=60 nf=6 ad=9.9 as=12.8 pd=61.98 ps=82.56 $ charges both clamp gates, about 7 pF when on, and on a powered rail their 3.5 pF of lift, within 10 ns
XP2C VG1 MID BH BH sky130_fd_pr__pfet_01v8 l=0.15 w=60 nf=6 ad=9.9 as=12.8 pd=61.98 ps=82.56 $ cascode, own n-well on BH
XN2C VG1 MID BL BL sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 $ cascode, in deep n-well, holds VG1 low through bounce
XN2 BL AL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.65 as=3.1 pd=10.66 ps=21.24 $ pull-down, on while AL idles at MID

* Upper clamp gate
XPD VG2 MID VG1 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=40 nf=4 ad=6.6 as=9.5 pd=41.32 ps=61.9 $ switch takes VG2 to VG1 once VG1 passes MID, 40 um so VG2 follows within a few ns, n-well on VDD so it is back-biased off in idle
XPS VG2 VG1 MID VG2 sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds VG2 at MID in idle, opens as VG1 rises

* Idle ties to MID
XPAL AL VG1 MID MID sky130_fd_pr__pfet_01v8 l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds AL at MID in idle, weak so a trigger draws little charge from MID
XPX X VG1 MID MID sky130_fd_pr__pfet_01v8 l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the clamp middle at MID in idle, weak so X settles in 1 us without draining MID as the clamp fires
XNBH BH A MID MID sky130_fd_pr__nfet_01v8 l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds BH at MID in idle, in deep n-well, weak against XP2 while A falls

.ends digrail_predriver
