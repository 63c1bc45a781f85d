.subckt stage3 V1 V2 VOUT VDD VSS

* COMMON SOURCE
XM11 D11 V2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ a quarter of the output branch, 80 uA at tt and 83 uA at ss_hot; sets V2 so X clears the FVF shunt's Vdsat

* PMOS MIRROR 1 TO 4
XM12 D11 D11 VDD VDD sky130_fd_pr__pfet_01v8 l=0.25 w=18 nf=4 ad=2.61 as=3.915 pd=18.87 ps=28.3 $ short channel, mirror pole above 20 x UGF; 4.5 um fingers keep the drop through their source contacts under 5 mV
XM13A VOUT D11 VDD VDD sky130_fd_pr__pfet_01v8 l=0.25 w=18 nf=4 ad=2.61 as=3.915 pd=18.87 ps=28.3 $ four copies of XM12, 354 uA together at tt
XM13B VOUT D11 VDD VDD sky130_fd_pr__pfet_01v8 l=0.25 w=18 nf=4 ad=2.61 as=3.915 pd=18.87 ps=28.3
XM13C VOUT D11 VDD VDD sky130_fd_pr__pfet_01v8 l=0.25 w=18 nf=4 ad=2.61 as=3.915 pd=18.87 ps=28.3
XM13D VOUT D11 VDD VDD sky130_fd_pr__pfet_01v8 l=0.25 w=18 nf=4 ad=2.61 as=3.915 pd=18.87 ps=28.3

* FEEDFORWARD PULL-DOWN
* Four times the stage-2 input device at the same V1, so it idles near four
* times stage 2's current and matches the pull-up. Its drain sits at VOUT
* rather than V2, so the branch carries 354 uA at tt, code 128, not 400.
* At 2.5 uA/um V1 moves less to sink a slewing load, and comes back sooner
* once the output arrives.
XMFF VOUT V1 VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=160 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18 $ gmff 5.9 mS at tt, 5.2 mS at ss_hot

.ends stage3
