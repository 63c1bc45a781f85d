.subckt stage2 V1 V2 VBP VDD VSS

* COMMON SOURCE
XM5 V2 V1 VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 5 uA/um at 40 uA, the density of the feedforward device, so V1 sets its idle current

* LOAD
XM6 V2 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 40 uA, two bias units

.ends stage2
