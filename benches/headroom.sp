headroom: Vds - Vdsat of the buffer's stacked transistors at one static code

.include $ROOT/ip/buffer.spice
.include $ROOT/ip/rouse_ladder.spice

.param code = 0
.param cload = 20p
.param rref = 2

.include $ROOT/benches/supplies.inc
.include $ROOT/benches/range.inc
.include $ROOT/benches/code.inc
.csparam selected_range = {range}

XDAC vdd 0 refh refl ibias range b7 b6 b5 b4 b3 b2 b1 b0 vout rouse_ladder
CLOAD vout 0 {cload}

.control
set num_threads=1
op

* Margin = |Vds| - |Vdsat| in mV; a negative margin is a device in triode.
let tail_mv = 1e3 * (abs(@m.xdac.xbuffer.xstage1.xmt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xbuffer.xstage1.xmt.msky130_fd_pr__pfet_01v8[vdsat]))
let pair1_mv = 1e3 * (abs(@m.xdac.xbuffer.xstage1.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdac.xbuffer.xstage1.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let pair2_mv = 1e3 * (abs(@m.xdac.xbuffer.xstage1.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdac.xbuffer.xstage1.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let pair_mv = pair1_mv
if pair2_mv < pair_mv
  let pair_mv = pair2_mv
end
let mirror_mv = 1e3 * (@m.xdac.xbuffer.xstage1.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdac.xbuffer.xstage1.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let cascode_mv = 1e3 * (@m.xdac.xbuffer.xstage1.xm4c.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdac.xbuffer.xstage1.xm4c.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let fvf_follower_mv = 1e3 * (@m.xdac.xbuffer.xfvf.xm9.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdac.xbuffer.xfvf.xm9.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let fvf_shunt_mv = 1e3 * (@m.xdac.xbuffer.xfvf.xm10.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xbuffer.xfvf.xm10.msky130_fd_pr__nfet_01v8[vdsat])
let pullup_mv = 1e3 * (abs(@m.xdac.xbuffer.xstage3.xm13a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.xbuffer.xstage3.xm13a.msky130_fd_pr__pfet_01v8[vdsat]))
let feedforward_mv = 1e3 * (@m.xdac.xbuffer.xstage3.xmff.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdac.xbuffer.xstage3.xmff.msky130_fd_pr__nfet_01v8_lvt[vdsat])
* The fold must carry more than the whole tail, or a slewing pair cuts off
* the cascode on its side.
let fold_excess_ua = 1e6 * (abs(@m.xdac.xbuffer.xstage1.xm7b.msky130_fd_pr__pfet_01v8[id]) - abs(@m.xdac.xbuffer.xstage1.xmt.msky130_fd_pr__pfet_01v8[id]))
let vout_v = v(vout)
let v1_v = v(xdac.xbuffer.v1)
echo "vout_v = $&vout_v"
echo "v1_v = $&v1_v"
echo "tail_mv = $&tail_mv"
echo "pair_mv = $&pair_mv"
echo "mirror_mv = $&mirror_mv"
echo "cascode_mv = $&cascode_mv"
echo "fvf_follower_mv = $&fvf_follower_mv"
echo "fvf_shunt_mv = $&fvf_shunt_mv"
echo "feedforward_mv = $&feedforward_mv"
echo "pullup_mv = $&pullup_mv"
echo "fold_excess_ua = $&fold_excess_ua"

* PLATE SWITCHES
* On at RANGE = 0 only, each in series with its switched plate at V1. The
* zero is taken with the plate's own capacitance at the corner.
if selected_range = 0
  let cm1_switch_ohm = 1 / @m.xdac.xbuffer.xsc1.msky130_fd_pr__nfet_01v8_lvt[gds]
  let cm2_switch_ohm = 1 / @m.xdac.xbuffer.xsc2.msky130_fd_pr__nfet_01v8_lvt[gds]
  let cm1_plate_pf = 1e12 * @c.xdac.xbuffer.xcm1b.c1[capacitance]
  let cm2_plate_pf = 1e12 * @c.xdac.xbuffer.xcm2b.c1[capacitance]
  let cm1_switch_zero_ghz = 1e3 / (2 * pi * cm1_switch_ohm * cm1_plate_pf)
  let cm2_switch_zero_ghz = 1e3 / (2 * pi * cm2_switch_ohm * cm2_plate_pf)
  echo "cm1_switch_ohm = $&cm1_switch_ohm"
  echo "cm2_switch_ohm = $&cm2_switch_ohm"
  echo "cm1_plate_pf = $&cm1_plate_pf"
  echo "cm2_plate_pf = $&cm2_plate_pf"
  echo "cm1_switch_zero_ghz = $&cm1_switch_zero_ghz"
  echo "cm2_switch_zero_ghz = $&cm2_switch_zero_ghz"
end
quit 0
.endc

.end
