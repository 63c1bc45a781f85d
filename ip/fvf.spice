.subckt fvf V2 X Y VBP VDD VSS

* CURRENT SOURCE
XM7 Y VBP VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ 100 uA, five bias units

* FOLLOWER
* The body is tied to X in its own p-well over deep n-well. With the body at VSS the
* follower loses 1.4 dB to body effect and X drops to 0.16 V, at the shunt's Vdsat.
XM9 Y V2 X X sky130_fd_pr__nfet_01v8_lvt l=0.5 w=60 nf=12 ad=8.7 as=10.44 pd=64.35 ps=77.22 $ 1.7 uA/um, gm9 above 1.5 mS

* SHUNT
XM10 X Y VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=40 nf=8 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ 2.5 uA/um keeps Vdsat near 0.1 V under X

* V2 CATCH
* On a falling full-scale step stage 2 pulls V2 below the follower's window,
* and Y rises toward VDD. This device then feeds V2 from VDD and holds it
* near 0.55 V, so V2 and the pull-up come back within a few nanoseconds. At
* rest its gate sits at V2, well under threshold.
XM8 VDD Y V2 VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, so it catches V2 before the follower has let go; a wider device holds V2 no higher

* LOOP COMPENSATION
* The FVF's own loop has a damping of sqrt(gm9 Cy / (gm10 Cx)) / 2, where Cx
* holds Cm2 in series with V1. With 0.46 pF here it is 0.57 at tt.
* Top plate on Y, metal3 bottom plate on VSS.
XCY Y VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.46 pF, with 0.17 pF of devices at Y

.ends fvf
