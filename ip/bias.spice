.subckt bias IBIAS VBP VBN VDD VSS

* INPUT DIODE
XMN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA at 2.5 uA/um

* FEED TO THE PMOS LINE
XMN1A VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units of the diode, 20 uA
XMN1B VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS DIODE
XMP0 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ unit of every PMOS source, 2.5 uA/um

* CASCODE BIAS
XMP1 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half a unit, 10 uA
XMN2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 20 uA/um, about 0.27 V above the cascode's Vgs

.ends bias
