model step of the behavioural model: the same full-scale steps into 20 pF

.param vdd = @VDD@
.param cload = 20p
.param rref = 2

.include @ROOT@/benches/supplies.inc
.include @ROOT@/benches/range.inc
.param range = @RANGE@
.include @ROOT@/model/decks/code_steps.inc
.include @PARAMETERS@

NDAC vdd 0 refh refl ibias range b7 b6 b5 b4 b3 b2 b1 b0 vout rouse_ladder_fit
CLOAD vout 0 {cload}

.control
pre_osdi @OSDI@
set num_threads=1
save v(vout)
tran 0.1n 2.1u 0 0.5n
wrdata @OUTPUT@ v(vout)
quit 0
.endc

.end
