range_change: RANGE raised at 100 ns and lowered at 600 ns at a static code, whole DAC

.include $ROOT/ip/buffer.spice
.include $ROOT/ip/rouse_ladder.spice

.param code = 255
.param cload = 20p
.param rref = 2

.include $ROOT/benches/supplies.inc
.include $ROOT/benches/code.inc

* RANGE PIN
* Driven here, not from range.inc, so the deck has no range parameter and the
* settling measurement keeps the LSB of RANGE = 0 on both edges.
VRANGES range_source 0 pwl(0 0 99.9n 0 100.1n {vdd} 599.9n {vdd} 600.1n 0)
RRANGE range_source range 1k

XDAC vdd 0 refh refl ibias range b7 b6 b5 b4 b3 b2 b1 b0 vout rouse_ladder
CLOAD vout 0 {cload}

.control
set num_threads=1
save v(vout) v(xdac.vlad) v(refl)
tran 0.1n 1.1u 0 0.5n
wrdata range_change.txt v(vout)

* LEVELS AT THE END OF EACH RANGE
* A failed measure keeps its old value, so each starts far out of range.
let vout_wide = 1e30
let vlad_wide = 1e30
let refl_wide = 1e30
let vout_narrow = 1e30
let vlad_narrow = 1e30
meas tran vout_wide find v(vout) at=590n
meas tran vlad_wide find v(xdac.vlad) at=590n
meas tran refl_wide find v(refl) at=590n
meas tran vout_narrow find v(vout) at=1.09u
meas tran vlad_narrow find v(xdac.vlad) at=1.09u
if vout_wide > 1 or vlad_wide > 1 or refl_wide > 1 or vout_narrow > 1 or vlad_narrow > 1
  echo "range_change: a level was not measured"
  quit 1
end

* MOVE BEYOND THE OFFSET
* RANGE = 1 gives VREFL + 2 (VLAD - VREFL) and twice the buffer's own offset,
* taken at RANGE = 0 as VOUT - VLAD. What VOUT moves beyond that is printed
* in LSB of RANGE = 0.
let offset = vout_narrow - vlad_narrow
let expected = refl_wide + 2 * (vlad_wide - refl_wide) + 2 * offset
let move_mv = 1e3 * (vout_wide - vout_narrow)
let offset_mv = 1e3 * offset
let beyond_lsb = (vout_wide - expected) / 1.5625e-3

* A RANGE pin that never switched would leave flat edges that settle at once
if abs(vout_wide - expected) > 0.05
  echo "range_change: VOUT at RANGE = 1 is more than 50 mV from its ideal level"
  quit 1
end
echo "offset_mv = $&offset_mv"
echo "move_mv = $&move_mv"
echo "move_beyond_offset_lsb = $&beyond_lsb"
quit 0
.endc

.end
