refpulse: reference current and charge of the ladder over full-scale and mid-scale code steps

* SUPPLY AND REFERENCES
VDDS vdd 0 {vdd}
VREFHS refh_src 0 0.5
RREFH refh_src refh 2
VREFLS refl_src 0 0.1
RREFL refl_src refl 2

* CODE BUS
* Code 0, then 255 at 5 ns, 0 at 45 ns, 127 at 85 ns, 128 at 125 ns and 127 at 165 ns.
VB7 b7_src 0 pwl(0 0 4.9n 0 5.1n {vdd} 44.9n {vdd} 45.1n 0 124.9n 0 125.1n {vdd} 164.9n {vdd} 165.1n 0)
VBL blow_src 0 pwl(0 0 4.9n 0 5.1n {vdd} 44.9n {vdd} 45.1n 0 84.9n 0 85.1n {vdd} 124.9n {vdd} 125.1n 0 164.9n 0 165.1n {vdd})
RB7 b7_src b7 1k
RB6 blow_src b6 1k
RB5 blow_src b5 1k
RB4 blow_src b4 1k
RB3 blow_src b3 1k
RB2 blow_src b2 1k
RB1 blow_src b1 1k
RB0 blow_src b0 1k

* LADDER AND LOAD
xladder b7 b6 b5 b4 b3 b2 b1 b0 refh refl vlad vdd 0 ladder
CLOAD vlad 0 50f $ buffer input pair

.control
set num_threads=1
save i(vrefhs) i(vrefls) v(vlad) v(xladder.gh7) v(xladder.gl7) v(xladder.gh0) v(xladder.gl0)
tran 5p 205n

* Each step is measured from its code edge to the end of its 40 ns window.
* The static current is taken at the window end, where the ladder has settled.
compose t_edge values 4.9n 44.9n 124.9n 164.9n
let lsb = 0.4/256
let fail = 0
let peak_worst = 0
let charge_worst = 0
let k = 0
foreach step rise fall midrise midfall
  let t1 = t_edge[k]
  let t2 = t1 + 40n
  foreach ref h l
    let i_static = 1e30
    let i_max = 1e30
    let i_min = 1e30
    let q_total = 1e30
    meas tran i_static find i(vref{$ref}s) at=$&t2
    meas tran i_max max i(vref{$ref}s) from=$&t1 to=$&t2
    meas tran i_min min i(vref{$ref}s) from=$&t1 to=$&t2
    meas tran q_total integ i(vref{$ref}s) from=$&t1 to=$&t2
    if i_static > 1e29 or i_max > 1e29 or i_min > 1e29 or q_total > 1e29
      let fail = 1
    end
    let peak = abs(i_max - i_static)
    if abs(i_min - i_static) > peak
      let peak = abs(i_min - i_static)
    end
    let charge = abs(q_total - i_static * (t2 - t1))
    if peak > peak_worst
      let peak_worst = peak
    end
    if charge > charge_worst
      let charge_worst = charge
    end
    let peak_ma = peak * 1e3
    let charge_pc = charge * 1e12
    echo "ref_peak_ma_{$step}_vref$ref = $&peak_ma"
    echo "ref_charge_pc_{$step}_vref$ref = $&charge_pc"
  end
  let k = k + 1
end

* Delay to within 1 LSB of the final value, full-scale steps only
let v_rise = 1e30
let v_fall = 1e30
let t_rise = 1e30
let t_fall = 1e30
meas tran v_rise find v(vlad) at=44.9n
meas tran v_fall find v(vlad) at=84.9n
let v_rise_band = v_rise - lsb
let v_fall_band = v_fall + lsb
meas tran t_rise when v(vlad)=$&v_rise_band cross=last from=5n to=44.9n
meas tran t_fall when v(vlad)=$&v_fall_band cross=last from=45n to=84.9n
if v_rise > 1e29 or v_fall > 1e29 or t_rise > 1e29 or t_fall > 1e29
  let fail = 1
end
let delay_rise_ns = (t_rise - 5n) * 1e9
let delay_fall_ns = (t_fall - 45n) * 1e9
let ladder_delay = delay_rise_ns
if delay_fall_ns > ladder_delay
  let ladder_delay = delay_fall_ns
end

* Gate overlap of the two switches of a bit
* The lower of the two gate voltages must stay below the switch threshold
* over every edge, so that VREFH and VREFL are never joined.
let overlap7 = (v(xladder.gh7) + v(xladder.gl7) - abs(v(xladder.gh7) - v(xladder.gl7))) / 2
let overlap0 = (v(xladder.gh0) + v(xladder.gl0) - abs(v(xladder.gh0) - v(xladder.gl0))) / 2
let overlap = vecmax(overlap7)
if vecmax(overlap0) > overlap
  let overlap = vecmax(overlap0)
end
let gate_overlap_mv = overlap * 1e3

if fail > 0
  echo "refpulse: a measurement failed"
  quit 1
end
let ref_peak_ma = peak_worst * 1e3
let ref_charge_pc = charge_worst * 1e12
echo "ref_peak_ma = $&ref_peak_ma"
echo "ref_charge_pc = $&ref_charge_pc"
echo "ladder_delay_rise_ns = $&delay_rise_ns"
echo "ladder_delay_fall_ns = $&delay_fall_ns"
echo "ladder_delay_ns = $&ladder_delay"
echo "gate_overlap_mv = $&gate_overlap_mv"
quit 0
.endc

.end
