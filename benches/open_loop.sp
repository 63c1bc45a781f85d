open_loop: open-loop gain of the buffer at mid-scale output, DC servo on the sense input

.include $ROOT/ip/buffer.spice

.param cload = 20p
.param range = 0

VDDS vdd 0 {vdd}
VBIAS bias_supply 0 1.8
IBIAS bias_supply ibias 10u

* RANGE
* At RANGE = 1 the divider loads the sense input down to VREFL.
VREFLS refl 0 0.1
VRANGES range 0 {range * vdd}

* INPUT AND SERVO
* The servo resonates near 0.2 mHz, so the loop is closed at DC and open from
* 1 Hz up. An inductor, not a resistor, carries the divider's current at
* RANGE = 1 without a drop.
VIN vin 0 0.3 ac 1
XBUFFER vin vfb vout refl range ibias vdd 0 buffer
LSERVO vout vfb 1e6
CSERVO vfb 0 1
CLOAD vout 0 {cload}

.csparam range_pin = {range}

.control
set num_threads=1
save v(vout) v(vin)
op
let expected = 0.1 + (1 + range_pin) * 0.2
let error_mv = 1e3 * (v(vout) - expected)
echo "servo_error_mv = $&error_mv"
if abs(error_mv) > 1
  echo "open_loop: output is not at mid-scale, the operating point is wrong"
  quit 1
end

ac dec 10 1 1e9
let gain = db(v(vout) / v(vin))
let gain_db = gain[0]
let k = 0
while gain[k] > 0
  let k = k + 1
end
let f = real(frequency)
let gbw_mhz = f[k] / 1e6
echo "gain_db = $&gain_db"
echo "gbw_mhz = $&gbw_mhz"
quit 0
.endc

.end
