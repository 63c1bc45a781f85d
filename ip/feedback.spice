.subckt feedback SENSE FB VREFL RANGE NARROW WIDE VDD VSS

* RANGE DECODE
* NARROW = NOR(RANGE, WIDE) and WIDE = NOR(RANGE_N, NARROW), so each side
* opens before the other closes. Otherwise a falling RANGE would short V1 to
* VSS through a plate switch and its hold switch for a gate delay.
XMNI RANGE_N RANGE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPI RANGE_N RANGE VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNN1 NARROW RANGE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNN2 NARROW WIDE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN1 PN RANGE VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series stack, edges of a few ns into the plate switches' gates
XMPN2 NARROW WIDE PN VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNW1 WIDE RANGE_N VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNW2 WIDE NARROW VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPW1 PW RANGE_N VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPW2 WIDE NARROW PW VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DIVIDER
* Two units a side, each about 9.7 kOhm. The unit's contact resistance is
* shared alike, so the ratio holds over corners and the voltage coefficient
* cancels between the halves.
XRT1 SENSE RT VSS sky130_fd_pr__res_high_po_1p41 l=40 mult=1 $ 0.3 % sigma a side, a gain error under 1 LSB of the range at full scale
XRT2 RT TAP VSS sky130_fd_pr__res_high_po_1p41 l=40 mult=1
XRB1 TAP RB VSS sky130_fd_pr__res_high_po_1p41 l=40 mult=1
XRB2 RB FOOT VSS sky130_fd_pr__res_high_po_1p41 l=40 mult=1

* TAP COMPENSATION
* Equal to the tap's own capacitance (the pair's gate, the switches and the
* lower resistor), so SENSE to TAP is flat and the tap adds no pole. Bottom
* plate on SENSE.
XCT TAP SENSE sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 0.19 pF for the drawn tap (the wiring of FB and TAP adds about 80 fF to the 0.12 pF of the schematic), so the schematic alone is over-compensated

* FEEDBACK SELECT
* Every node here sits at 0.5 V or below while its switch conducts. The pair
* draws no current, so these only add a pole with its gate, above 1 GHz.
XSD FB NARROW SENSE VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 100 Ohm
XST FB WIDE TAP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XSD

* DIVIDER FOOT
* Open at RANGE = 0, so the divider draws nothing. Its resistance sits in the
* lower half and sets the gain error, 2 R / (2 R + Rfoot).
XSF FOOT WIDE VREFL VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 40 to 58 Ohm over the corners at 0.1 V, a gain error under 0.15 %

.ends feedback
