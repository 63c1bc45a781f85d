.subckt stage1 VIN VFB V1 VBP VBN VDD VSS

* TAIL
XMT TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=28 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ 70 uA, seven half bias units; slower slew eases the falling step into the load

* INPUT PAIR
* The wells sit at VDD. Body effect then raises Vsg at low input codes.
XM1 A1 VIN TAIL VDD sky130_fd_pr__pfet_01v8_lvt l=0.75 w=60 nf=8 ad=8.7 as=10.88 pd=62.32 ps=77.9 $ gm1 near 0.45 mS at 34 uA (tt), 45 um2 for offset
XM2 A2 VFB TAIL VDD sky130_fd_pr__pfet_01v8_lvt l=0.75 w=60 nf=8 ad=8.7 as=10.88 pd=62.32 ps=77.9 $ matched to XM1

* FOLDED CASCODE
* The pair's drains fold into the sources of the cascodes at A1 and A2,
* about 0.22 V above ground, not at a mirror's Vgs. At code 0, fast and hot
* at 1.62 V, a simple mirror left the pair 130 mV into triode.
XM7A D2 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=107.5 nf=10 ad=15.59 as=18.71 pd=110.4 ps=132.48 $ 100 uA, above the 70 uA tail at every corner so the cascodes never cut off; double length for offset
XM7B V1 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=107.5 nf=10 ad=15.59 as=18.71 pd=110.4 ps=132.48 $ matched to XM7A
XM3C D2 VBN A2 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 100 uA at 5 uA/um, source near VBN minus 0.65 V
XM4C V1 VBN A1 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=20 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ matched to XM3C

* MIRROR
* Diode through the cascode (low-voltage cascode mirror): each device sinks
* 135 uA, the pair's 35 uA plus the fold's 100 uA.
XM3 A2 D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt l=1.5 w=84 nf=7 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ 135 uA, W/L of 56 keeps Vdsat under A2, 126 um2 for offset
XM4 A1 D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt l=1.5 w=84 nf=7 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ matched to XM3

.ends stage1
