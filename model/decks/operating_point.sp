model operating point: whole DAC at codes 0 and 255 in both ranges, supply current at code 128

.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/rouse_ladder.spice

.param code = 0
.param cload = 20p
.param rref = 2

.include @ROOT@/benches/supplies.inc
.include @ROOT@/benches/range.inc
.include @ROOT@/benches/code.inc

XDAC vdd 0 refh refl ibias range b7 b6 b5 b4 b3 b2 b1 b0 vout rouse_ladder
CLOAD vout 0 {cload}

.control
set num_threads=1
save v(vout) v(ibias) v(refh_source) v(refl_source) i(vdds) v(vdd)

* END CODES
op
echo "vout_code_0 = $&v(vout)"
echo "ibias_volts = $&v(ibias)"
echo "refh_volts = $&v(refh_source)"
echo "refl_volts = $&v(refl_source)"
alterparam code = 255
reset
op
echo "vout_code_255 = $&v(vout)"

* END CODES AT RANGE = 1
alterparam range = 1
reset
op
echo "vout_wide_code_255 = $&v(vout)"
alterparam code = 0
reset
op
echo "vout_wide_code_0 = $&v(vout)"
alterparam range = 0

* SUPPLY CURRENT AT MID-SCALE
* Taken from a transient over its second microsecond, after start-up.
alterparam code = 128
reset
tran 1n 2u
let supply_current = 1e30
meas tran supply_current avg i(vdds) from=1u to=2u
if supply_current > 1e29
  echo "operating point: the supply current was not measured"
  quit 1
end
let supply_amps = -supply_current
echo "supply_amps = $&supply_amps"
quit 0
.endc

.end
