.subckt stage1 VIN VFB V1 VBP VBN VDD VSS

* TAIL
XMT TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 80 uA, four bias units

* INPUT PAIR
* The wells sit at VDD. Body effect then raises Vsg at low input codes.
XM1 A1 VIN TAIL VDD sky130_fd_pr__pfet_01v8_lvt l=0.5 w=40 nf=8 ad=5.8 as=6.96 pd=43.16 ps=52.2 $ gm1 near 0.47 mS at 40 uA
XM2 A2 VFB TAIL VDD sky130_fd_pr__pfet_01v8_lvt l=0.5 w=40 nf=8 ad=5.8 as=6.96 pd=43.16 ps=52.2 $ matched to XM1

* MIRROR LOAD
* Wide-swing cascode mirror. The pair's drains sit near 0.23 V at A1 and A2
* instead of at Vgs3, which would leave the pair in triode at code 0 at ff_hot.
XM3 A2 D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 5 uA/um, unit of stage 2 and the feedforward device
XM4 A1 D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matched to XM3
XM3C D2 VBN A2 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same as XM3, A2 at VBN minus one Vgs
XM4C V1 VBN A1 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matched to XM3C

* WIRE LOAD
CTAIL TAIL VSS 10f $ estimated wire load
CD2 D2 VSS 5f $ estimated wire load
CA1 A1 VSS 5f $ estimated wire load
CA2 A2 VSS 5f $ estimated wire load

.ends stage1
