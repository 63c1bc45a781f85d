model ladder: ladder and bit drivers alone, full-scale code steps, output unloaded

.include @HEADER@
.include @NETLIST@

.param rref = 2

.include @ROOT@/benches/supplies.inc
.include @ROOT@/model/decks/code_steps.inc

* The buffer's input is bootstrapped by the follower, so VLAD carries only
* the ladder's own filter capacitor.
XLADDER b7 b6 b5 b4 b3 b2 b1 b0 refh refl vlad vdd 0 ladder

.control
set num_threads=1
save v(vlad)
tran 0.1n 2.1u 0 0.5n
wrdata ladder.txt v(vlad)
quit 0
.endc

.end
