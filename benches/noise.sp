noise: output noise of the whole DAC at one static code, with a check that the ladder's poly resistors make noise

.include $ROOT/ip/buffer.spice
.include $ROOT/ip/rouse_ladder.spice

.param code = 128
.param cload = 20p
.param rref = 2

.include $ROOT/benches/supplies.inc
.include $ROOT/benches/range.inc
.include $ROOT/benches/code.inc

* LSB OF THE RANGE IN USE
.param lsb = {1.5625m * (1 + range)}
.csparam lsb = {lsb}
.csparam selected_range = {range}

XDAC vdd 0 refh refl ibias range b7 b6 b5 b4 b3 b2 b1 b0 vout rouse_ladder
CLOAD vout 0 {cload}

* LONE LADDER RESISTOR
IRESISTOR 0 resistor_top dc 1u ac 1
XRESISTOR resistor_top 0 0 sky130_fd_pr__res_high_po_5p73 l=70.5 mult=1

* KLU leaves .noise without a result, so Sparse is set whatever an init file asks
.options itl1=500 itl2=500 sparse

.control
set num_threads=1
set wr_singlescale
if not (selected_range = 0 or selected_range = 1)
  echo "noise: range is neither 0 nor 1"
  quit 1
end

* A save list that leaves out the noise vectors makes .noise abort with
* 'Too many iterations without convergence', so every vector is kept.
op
let expected_v = v(refl) + (1 + selected_range) * (v(xdac.vlad) - v(refl))
let tracking_mv = 1e3 * abs(v(vout) - expected_v)
if not (tracking_mv <= 2)
  echo "noise: VOUT is $&tracking_mv mV off its ideal level from VLAD"
  quit 1
end
let resistor_ohm = v(resistor_top) / 1u
let temperature_k = @r.xresistor.x0.rbody[temp] - kelvin
if not (resistor_ohm > 0 and resistor_ohm < 1e9 and temperature_k > 0 and temperature_k < 1e3)
  echo "noise: the test resistor's operating point is wrong"
  quit 1
end

* DAC OUTPUT NOISE
* VREFL's source carries the AC input that .noise asks for. Its gain to VOUT
* is at least 1/256 at every code at RANGE = 0, but 1 - code / 128 at RANGE = 1,
* which vanishes at mid-scale. Only the output noise is read, and it does not
* depend on that gain.
alter @vrefls[acmag] = 1
noise v(vout) vrefls dec 30 1k 100meg
setplot op1
let total_v = -1
let total_v = noise2.onoise_total
let frequency_hz = 0
let frequency_hz = real(noise1.frequency)
let density = 0
let density = noise1.onoise_spectrum
let n = length(frequency_hz)
if n < 2 or length(density) <> n or not (total_v > 0 and total_v < 1)
  echo "noise: the noise analysis of the DAC gave no result"
  quit 1
end

setplot noise1
wrdata noise.txt onoise_spectrum
setplot op1

* DENSITY AT 1 KHZ AND 1 MHZ
compose targets values 1e3 1e6
let found = vector(2) * 0 - 1
let j = 0
while j < 2
  let k = 1
  while k < n
    if frequency_hz[k - 1] <= targets[j] and frequency_hz[k] >= targets[j]
      let w = ln(targets[j] / frequency_hz[k - 1]) / ln(frequency_hz[k] / frequency_hz[k - 1])
      let found[j] = density[k - 1] * (density[k] / density[k - 1]) ^ w
    end
    let k = k + 1
  end
  let j = j + 1
end
let noise_1khz_nv = 1e9 * found[0]
let noise_1mhz_nv = 1e9 * found[1]
let noise_uv = 1e6 * total_v
let noise_lsb = total_v / lsb
if not (noise_1khz_nv > 0 and noise_1khz_nv < 1e9 and noise_1mhz_nv > 0 and noise_1mhz_nv < 1e9)
  echo "noise: the density at 1 kHz or 1 MHz was not found"
  quit 1
end
if not (noise_lsb > 0 and noise_lsb < 1e3)
  echo "noise: the integrated noise is not a number"
  quit 1
end

* RESISTOR NOISE AGAINST 4KTR
noise v(resistor_top) iresistor dec 1 1k 10k
setplot op1
let resistor_density = -1
let resistor_density = noise3.onoise_spectrum[0]
let thermal_density = sqrt(4 * boltz * temperature_k * resistor_ohm)
let resistor_noise_ratio = resistor_density / thermal_density
if not (resistor_noise_ratio > 0 and resistor_noise_ratio < 1e3)
  echo "noise: the test resistor gave no noise"
  quit 1
end

echo "noise_1khz_nv = $&noise_1khz_nv"
echo "noise_1mhz_nv = $&noise_1mhz_nv"
echo "noise_uv = $&noise_uv"
echo "noise_lsb = $&noise_lsb"
echo "resistor_noise_ratio = $&resistor_noise_ratio"
if abs(resistor_noise_ratio - 1) > 0.1
  echo "noise: the test resistor's noise is not 4kTR, so noise figures of the ladder cannot be trusted"
  quit 1
end
quit 0
.endc

.end
