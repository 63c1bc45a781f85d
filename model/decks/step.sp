model step: whole DAC on transistors, full-scale steps into 20 pF

.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/rouse_ladder.spice

.param cload = 20p
.param rref = 2

.include @ROOT@/benches/supplies.inc
.include @ROOT@/benches/range.inc
.param range = @RANGE@
.include @ROOT@/model/decks/code_steps.inc

XDAC vdd 0 refh refl ibias range b7 b6 b5 b4 b3 b2 b1 b0 vout rouse_ladder
CLOAD vout 0 {cload}

.control
set num_threads=1
save v(vout)
tran 0.1n 2.1u 0 0.5n
wrdata step.txt v(vout)
quit 0
.endc

.end
