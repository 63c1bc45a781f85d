startup: whole DAC at mid-scale code from a supply ramp, every node starting at 0 V

.include $ROOT/ip/buffer.spice
.include $ROOT/ip/rouse_ladder.spice

.param cload = 20p
.param rref = 2

* SUPPLY RAMP
* The supply and the code pins rise together from 0 V in 1 us. The run starts
* from all nodes at 0 V (uic), so no operating point is solved first.
VDDS vdd 0 pwl(0 0 1u {vdd})
VBIAS bias_supply 0 1.8
IBIAS bias_supply ibias 10u

* REFERENCES
VREFHS refh_source 0 0.5
RREFH refh_source refh {rref}
VREFLS refl_source 0 0.1
RREFL refl_source refl {rref}

* RANGE
* Static, so it rises with the supply.
.param range = 0
.csparam selected_range = {range}
VRANGES range_source 0 pwl(0 0 1u {range * vdd})
RRANGE range_source range 1k

* CODE 128
VHIGH high 0 pwl(0 0 1u {vdd})
RB7 high b7 1k
RB6 0 b6 1k
RB5 0 b5 1k
RB4 0 b4 1k
RB3 0 b3 1k
RB2 0 b2 1k
RB1 0 b1 1k
RB0 0 b0 1k

XDAC vdd 0 refh refl ibias range b7 b6 b5 b4 b3 b2 b1 b0 vout rouse_ladder
CLOAD vout 0 {cload}

.control
set num_threads=1
if not (selected_range = 0 or selected_range = 1)
  echo "startup: range is neither 0 nor 1"
  quit 1
end
save v(vout)
tran 1n 6u uic

let vout_end = 1e30
meas tran vout_end avg v(vout) from=5.5u to=6u
if vout_end > 1e29
  echo "startup: the output was not measured"
  quit 1
end
* Mid-scale is 0.3 V at RANGE = 0 and 0.5 V at RANGE = 1
let lsb = (1 + selected_range) * 0.4 / 256
let startup_error_lsb = abs(vout_end - (0.1 + 128 * lsb)) / lsb
echo "vout_end_v = $&vout_end"
echo "startup_error_lsb = $&startup_error_lsb"
quit 0
.endc

.end
