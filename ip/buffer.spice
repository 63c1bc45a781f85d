.subckt buffer VIN VFB VOUT IBIAS VDD VSS

XBIAS IBIAS VBP VBN VDD VSS bias
XSTAGE1 VIN VFB V1 VBP VBN VDD VSS stage1
XSTAGE2 V1 V2 VBP VDD VSS stage2
XFVF V2 X Y VBP VDD VSS fvf
XSTAGE3 V1 V2 VOUT VDD VSS stage3

* COMPENSATION
* Cm1 is two plates, because one MIM plate is at most 30 um on a side.
* The top plate comes first. The metal3 bottom plate, which carries the larger
* parasitic, is placed on the low-impedance node (VOUT, X).
XCM1A V1 VOUT sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 $ 1.5 pF
XCM1B V1 VOUT sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 $ 1.5 pF
XCM2 V1 X sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF

.ends buffer
