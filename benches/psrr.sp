psrr: supply rejection of the whole DAC from VDD to VOUT at mid-scale code

.include $ROOT/ip/buffer.spice
.include $ROOT/ip/rouse_ladder.spice

.param code = 128
.param cload = 20p
.param rref = 2
.csparam code = {code}

.include $ROOT/benches/supplies.inc
.include $ROOT/benches/range.inc
.include $ROOT/benches/code.inc

XDAC vdd 0 refh refl ibias range b7 b6 b5 b4 b3 b2 b1 b0 vout rouse_ladder
CLOAD vout 0 {cload}

.control
set num_threads=1
save v(vout)

* The supply source comes from the shared include, so its AC magnitude is set
* here. The bias, references and bit drivers have sources of their own and
* stay quiet.
alter @vdds[acmag] = 1

op
let error_mv = 1e3 * (v(vout) - (0.1 + code * 1.5625e-3))
echo "output_error_mv = $&error_mv"
if abs(error_mv) > 10
  echo "psrr: output is not at the code's level, the operating point is wrong"
  quit 1
end

ac dec 20 100 1g
let psrr = -db(v(vout))
wrdata psrr.txt psrr

* REJECTION AT 1 AND 10 MHZ
let at_1mhz = 1e30
let at_10mhz = 1e30
meas ac at_1mhz find psrr at=1e6
meas ac at_10mhz find psrr at=1e7
if at_1mhz > 1e29 or at_10mhz > 1e29
  echo "psrr: the rejection was not measured"
  quit 1
end
echo "psrr_1mhz_db = $&at_1mhz"
echo "psrr_10mhz_db = $&at_10mhz"
quit 0
.endc

.end
