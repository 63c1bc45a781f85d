power: supply current of the whole DAC at mid-scale code, from a transient

.include $ROOT/ip/buffer.spice
.include $ROOT/ip/rouse_ladder.spice

.param code = 128
.param cload = 20p
.param rref = 2

.include $ROOT/benches/supplies.inc
.include $ROOT/benches/range.inc
.include $ROOT/benches/code.inc

XDAC vdd 0 refh refl ibias range b7 b6 b5 b4 b3 b2 b1 b0 vout rouse_ladder
CLOAD vout 0 {cload}

.control
set num_threads=1
save i(vdds) v(vdd) v(vout)
tran 1n 2u

* The first microsecond is start-up, so the average is taken over the second.
let i_average = 1e30
meas tran i_average avg i(vdds) from=1u to=2u
if i_average > 1e29
  echo "power: the supply current was not measured"
  quit 1
end
let supply_ua = -i_average * 1e6
let power_mw = -i_average * v(vdd)[0] * 1e3
echo "supply_ua = $&supply_ua"
echo "power_mw = $&power_mw"
quit 0
.endc

.end
