.subckt buffer VIN VFB VOUT VREFL RANGE IBIAS VDD VSS

XBIAS IBIAS VBP VBN VDD VSS bias
XSTAGE1 VIN FB V1 VBP VBN VDD VSS stage1
XSTAGE2 V1 V2 VBP VDD VSS stage2
XFVF V2 X Y VBP VDD VSS fvf
XSTAGE3 V1 V2 VOUT VDD VSS stage3
XFEEDBACK VFB FB VREFL RANGE NARROW WIDE VDD VSS feedback

* COMPENSATION
* Cm1 is two plates, because one MIM plate is at most 30 um on a side, and Cm2
* is two plates too. At RANGE = 1 the second plate of each is switched out at
* V1 and held at VSS, so beta gm1 / Cm1 and Cm1 / Cm2 keep their values.
* The top plate comes first. The metal3 bottom plate, which carries the larger
* parasitic, is placed on the low-impedance node (VOUT, X).
XCM1A V1 VOUT sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 $ 1.5 pF
XCM1B P1 VOUT sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 $ 1.5 pF
XCM2A V1 X sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2 $ 0.25 pF
XCM2B P2 X sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2 $ 0.25 pF

* PLATE SWITCHES
* V1 idles near 0.6 V, so these are low-threshold devices.
XSC1 V1 NARROW P1 VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ 21 Ohm at ss_hot and 18 Ohm at ss_cold with V1 near 0.6 V, zero with the plate at 5 GHz
XSC2 V1 NARROW P2 VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ 41 Ohm at ss_hot, the worse slow corner, zero with the plate at 15 GHz
XHC1 P1 WIDE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ holds the plate, small for its junction on V1
XHC2 P2 WIDE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends buffer
