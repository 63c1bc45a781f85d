loop: unity-gain follower loop gain of the buffer, Tian probe at VOUT

.include $ROOT/ip/buffer.spice
.include $ROOT/ip/rouse_ladder.spice

.param code = 128
.param cload = 20p
.param inject = 0
.param rref = 2

.include $ROOT/benches/supplies.inc
.include $ROOT/benches/range.inc
.include $ROOT/benches/code.inc
.csparam selected_range = {range}

* DAC WITH THE LOOP OPENED AT VOUT
XLADDER b7 b6 b5 b4 b3 b2 b1 b0 refh refl vlad vdd 0 ladder
XBUFFER vlad vfb vout refl range ibias vdd 0 buffer
VPROBE vout vfb dc 0 ac {1 - inject}
IPROBE 0 vfb dc 0 ac {inject}
CLOAD vout 0 {cload}

.control
set num_threads=1
if not (selected_range = 0 or selected_range = 1)
  echo "loop: range is neither 0 nor 1"
  quit 1
end
save v(vout) v(vfb) v(vlad) i(vprobe) v(xbuffer.v1) v(xbuffer.v2) v(xbuffer.x) v(xbuffer.y)
op
print v(vout) v(vlad) v(xbuffer.v1) v(xbuffer.v2) v(xbuffer.x) v(xbuffer.y)
ac dec 40 1k 2g
let tv = -v(vout) / v(vfb)
let fvf = v(xbuffer.x) / v(xbuffer.v2)
let stage2 = v(xbuffer.v2) / v(xbuffer.v1)
alterparam inject = 1
reset
ac dec 40 1k 2g
let ia = -i(vprobe)
let ti = ia / (1 - ia)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 * cph(t) / pi
set wr_singlescale
wrdata loop.txt tdb tph
let f = real(frequency)
let n = length(f)

* UNITY-GAIN CROSSINGS
let ugf = 0
let pm = 1000
let crossings = 0
let k = 1
while k < n
  let a = tdb[k - 1]
  let b = tdb[k]
  if (a >= 0 and b < 0) or (a < 0 and b >= 0)
    let w = a / (a - b)
    let fc = f[k - 1] * (f[k] / f[k - 1]) ^ w
    let phc = tph[k - 1] + w * (tph[k] - tph[k - 1])
    let margin = 180 + phc
    if crossings = 0
      let ugf = fc
      let first = k
      let share = w
    end
    if margin < pm
      let pm = margin
    end
    let crossings = crossings + 1
  end
  let k = k + 1
end
if crossings = 0
  echo "loop: no unity-gain crossing"
  quit 1
end

* FVF PEAKING UP TO TEN TIMES THE UGF
let fdb = db(ac1.fvf)
let peak = fdb[0]
let k = 0
while k < n
  if f[k] <= 10 * ugf and fdb[k] > peak
    let peak = fdb[k]
  end
  let k = k + 1
end

* STAGE 2 AT THE FIRST CROSSING
* The gain from V1 to V2 there gives the capacitance that V2 really carries,
* wiring included, for the design equations.
let s2db = db(ac1.stage2)
let s2ph = 180 * cph(ac1.stage2) / pi
let stage2_db = s2db[first - 1] + share * (s2db[first] - s2db[first - 1])
let stage2_deg = s2ph[first - 1] + share * (s2ph[first] - s2ph[first - 1])

let ugf_mhz = ugf / 1e6
let fvf_peak_db = peak - fdb[0]
let fvf_gain_db = fdb[0]
let gain_db = tdb[0]
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm"
echo "crossings = $&crossings"
echo "fvf_peak_db = $&fvf_peak_db"
echo "fvf_gain_db = $&fvf_gain_db"
echo "loop_gain_db = $&gain_db"
echo "stage2_db = $&stage2_db"
echo "stage2_deg = $&stage2_deg"
if selected_range = 0
  quit 0
end

* RANGE = 0 AT THE SAME CODE AND LOAD
* Both probe runs again with the RANGE pin low, for the first crossing alone.
alterparam range = 0
alterparam inject = 0
reset
ac dec 40 1k 2g
let tv = -v(vout) / v(vfb)
alterparam inject = 1
reset
ac dec 40 1k 2g
let ia = -i(vprobe)
let ti = ia / (1 - ia)
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let narrow_db = db(t)
let f = real(frequency)
let n = length(f)
let narrow_ugf = 0
let k = 1
while k < n
  let a = narrow_db[k - 1]
  let b = narrow_db[k]
  if (a >= 0 and b < 0) or (a < 0 and b >= 0)
    let w = a / (a - b)
    let narrow_ugf = f[k - 1] * (f[k] / f[k - 1]) ^ w
    break
  end
  let k = k + 1
end
if narrow_ugf = 0
  echo "loop: no unity-gain crossing at RANGE = 0"
  quit 1
end
let narrow_ugf_mhz = narrow_ugf / 1e6
let ugf_ratio = ac2.ugf / narrow_ugf
echo "narrow_ugf_mhz = $&narrow_ugf_mhz"
echo "ugf_ratio = $&ugf_ratio"
quit 0
.endc

.end
