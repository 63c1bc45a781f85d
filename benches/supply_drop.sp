supply_drop: static drop along the buffer's VDD and VSS nets, whole DAC in its follower loop

* Only on a resistance extraction, where each net is split into pieces
* (NET__label<N>xt<M> at a device terminal, NET__label<N>xn<M> in the
* wiring). The lowest VDD piece and the highest VSS piece bound the drop to
* any device source.

.include $ROOT/ip/buffer.spice
.include $ROOT/ip/rouse_ladder.spice

.param code = 128
.param cload = 20p
.param rref = 2

.include $ROOT/benches/supplies.inc
.include $ROOT/benches/range.inc
.include $ROOT/benches/code.inc

* The VSS pin gets its own node through a zero source, so that the script
* reads both pins from the same file.
VSSS vss 0 0
XDAC vdd vss refh refl ibias range b7 b6 b5 b4 b3 b2 b1 b0 vout rouse_ladder
CLOAD vout vss {cload}

.control
set num_threads=1
op
print all > supply_nodes.txt
let idd_ma = -1000 * i(vdds)
echo "supply_ma = $&idd_ma"
quit 0
.endc

.end
