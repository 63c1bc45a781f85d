.subckt buffer VIN VFB VOUT IBIAS VDD VSS

XBIAS IBIAS VBP VBN VDD VSS bias
XSTAGE1 VIN VFB V1 VBP VBN VDD VSS stage1
XSTAGE2 V1 V2 VBP VDD VSS stage2
XFVF V2 X Y VBP VDD VSS fvf
XSTAGE3 V1 V2 VOUT VDD VSS stage3

* COMPENSATION
* Cm1 is two plates, because one MIM plate is at most 30 um on a side.
XCM1A VOUT V1 sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 $ 1.5 pF
XCM1B VOUT V1 sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 $ 1.5 pF
XCM2 X V1 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF

* WIRE LOAD
CV1 V1 VSS 20f $ estimated wire load
CV2 V2 VSS 20f $ estimated wire load
CX X VSS 10f $ estimated wire load
CVOUT VOUT VSS 50f $ estimated wire load

.ends buffer
