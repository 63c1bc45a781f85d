.subckt stage2 V1 V2 VBP VDD VSS

* COMMON SOURCE
XM5 V2 V1 VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ 2.5 uA/um at 100 uA, the density of the feedforward device, so V1 sets its idle current

* LOAD
* 100 uA, so V2 can be pulled up as hard as the feedforward gate pulls it
* down, at about a quarter of the output branch.
XM6 V2 VBP VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ five bias units

* INNER LOOP COMPENSATION
* Without it the inner Miller loop (V1, V2, X and back through Cm2) crosses
* 0 dB near 250 MHz on the FVF's own resonance and oscillates at 10 pF on
* the schematic. Top plate on V2, metal3 bottom plate on VSS.
XC2 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2 $ 0.25 pF, scaled with gm2 so the inner loop's gain stays off the FVF's resonance

.ends stage2
