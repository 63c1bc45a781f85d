range_change: RANGE raised at 100 ns and lowered at 1.1 us at a static code, whole DAC

.include $ROOT/ip/buffer.spice
.include $ROOT/ip/rouse_ladder.spice

.param code = 255
.param cload = 20p
.param rref = 2

.include $ROOT/benches/supplies.inc
.include $ROOT/benches/code.inc

* RANGE PIN
VRANGES range_source 0 pwl(0 0 99.9n 0 100.1n {vdd} 1099.9n {vdd} 1100.1n 0)
RRANGE range_source range 1k

XDAC vdd 0 refh refl ibias range b7 b6 b5 b4 b3 b2 b1 b0 vout rouse_ladder
CLOAD vout 0 {cload}

.control
set num_threads=1
save v(vout) v(xdac.vlad) v(refl)
tran 0.1n 2.1u 0 0.5n
wrdata range_change.txt v(vout)

* LEVELS AT THE END OF EACH RANGE
* At RANGE = 1 the output is VREFL + 2 (VLAD - VREFL) plus twice the
* buffer's offset. The figure is what VOUT moves beyond that, in LSB of
* RANGE = 0.
meas tran vout_wide find v(vout) at=1.09u
meas tran vlad_wide find v(xdac.vlad) at=1.09u
meas tran refl_wide find v(refl) at=1.09u
meas tran vout_narrow find v(vout) at=2.09u
meas tran vlad_narrow find v(xdac.vlad) at=2.09u
let offset = vout_narrow - vlad_narrow
let expected = refl_wide + 2 * (vlad_wide - refl_wide) + 2 * offset
let beyond_lsb = (vout_wide - expected) / 1.5625e-3
let offset_mv = 1e3 * offset
echo "offset_mv = $&offset_mv"
echo "move_beyond_offset_lsb = $&beyond_lsb"
quit 0
.endc

.end
