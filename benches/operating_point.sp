operating_point: small-signal figures of the buffer's devices at one static code, whole DAC in its follower loop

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
op

* A failed operating point falls back to a transient one without notice, so
* the run stops unless the follower holds VOUT on VLAD.
let tracking_mv = 1e3 * abs(v(vout) - v(xdac.vlad))
if tracking_mv > 2
  echo "operating_point: VOUT is $&tracking_mv mV off VLAD"
  quit 1
end

* STAGE 1
let id_tail_ua = 1e6 * abs(@m.xdac.xbuffer.xstage1.xmt.msky130_fd_pr__pfet_01v8[id])
let id1_ua = 1e6 * abs(@m.xdac.xbuffer.xstage1.xm1.msky130_fd_pr__pfet_01v8_lvt[id])
let gm1_ms = 1e3 * @m.xdac.xbuffer.xstage1.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm1b_ms = 1e3 * @m.xdac.xbuffer.xstage1.xm2.msky130_fd_pr__pfet_01v8_lvt[gm]
let id_fold_ua = 1e6 * abs(@m.xdac.xbuffer.xstage1.xm7b.msky130_fd_pr__pfet_01v8[id])
let gm_cascode_ms = 1e3 * @m.xdac.xbuffer.xstage1.xm4c.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_mirror_ms = 1e3 * @m.xdac.xbuffer.xstage1.xm3.msky130_fd_pr__nfet_01v8_lvt[gm]

* STAGE 2
let id2_ua = 1e6 * abs(@m.xdac.xbuffer.xstage2.xm5.msky130_fd_pr__nfet_01v8_lvt[id])
let gm2_ms = 1e3 * @m.xdac.xbuffer.xstage2.xm5.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds2 = @m.xdac.xbuffer.xstage2.xm5.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdac.xbuffer.xstage2.xm6.msky130_fd_pr__pfet_01v8[gds]
let gain2_db = db(1e-3 * gm2_ms / gds2)

* FVF
let id9_ua = 1e6 * abs(@m.xdac.xbuffer.xfvf.xm9.msky130_fd_pr__nfet_01v8_lvt[id])
let gm9_ms = 1e3 * @m.xdac.xbuffer.xfvf.xm9.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds9 = @m.xdac.xbuffer.xfvf.xm9.msky130_fd_pr__nfet_01v8_lvt[gds]
let id10_ua = 1e6 * abs(@m.xdac.xbuffer.xfvf.xm10.msky130_fd_pr__nfet_01v8[id])
let gm10_ms = 1e3 * @m.xdac.xbuffer.xfvf.xm10.msky130_fd_pr__nfet_01v8[gm]
let gds7 = @m.xdac.xbuffer.xfvf.xm7.msky130_fd_pr__pfet_01v8[gds]

* Output resistance of the FVF at low frequency, 1 / (gm10 gm9 ro9), with
* the source's conductance in parallel with ro9 at Y.
let r_fvf_ohm = (gds9 + gds7) / (1e-6 * gm9_ms * gm10_ms)

* STAGE 3
let id11_ua = 1e6 * abs(@m.xdac.xbuffer.xstage3.xm11.msky130_fd_pr__nfet_01v8[id])
let gm11_ms = 1e3 * @m.xdac.xbuffer.xstage3.xm11.msky130_fd_pr__nfet_01v8[gm]
let gm12_ms = 1e3 * @m.xdac.xbuffer.xstage3.xm12.msky130_fd_pr__pfet_01v8[gm]
let id13_ua = 1e6 * (abs(@m.xdac.xbuffer.xstage3.xm13a.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdac.xbuffer.xstage3.xm13b.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdac.xbuffer.xstage3.xm13c.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdac.xbuffer.xstage3.xm13d.msky130_fd_pr__pfet_01v8[id]))
let gm13_ms = 1e3 * (@m.xdac.xbuffer.xstage3.xm13a.msky130_fd_pr__pfet_01v8[gm] + @m.xdac.xbuffer.xstage3.xm13b.msky130_fd_pr__pfet_01v8[gm] + @m.xdac.xbuffer.xstage3.xm13c.msky130_fd_pr__pfet_01v8[gm] + @m.xdac.xbuffer.xstage3.xm13d.msky130_fd_pr__pfet_01v8[gm])
let idff_ua = 1e6 * abs(@m.xdac.xbuffer.xstage3.xmff.msky130_fd_pr__nfet_01v8_lvt[id])
let gmff_ms = 1e3 * @m.xdac.xbuffer.xstage3.xmff.msky130_fd_pr__nfet_01v8_lvt[gm]

* The pull-up is driven from V2 through the mirror, so its transconductance
* from V2 is gm11 times the mirror's gain.
let gm3_ms = gm11_ms * gm13_ms / gm12_ms
let gml_ms = gm13_ms + gmff_ms

* NODE CAPACITANCES OF THE DEVICES
* BSIM4 reports intrinsic capacitances; overlap and junction parts are added
* here. Wiring and the MIM plates' parasitics are not included.
let c5d = @m.xdac.xbuffer.xstage2.xm5.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xdac.xbuffer.xstage2.xm5.msky130_fd_pr__nfet_01v8_lvt[cgdo] + @m.xdac.xbuffer.xstage2.xm5.msky130_fd_pr__nfet_01v8_lvt[capbd]
let c6d = @m.xdac.xbuffer.xstage2.xm6.msky130_fd_pr__pfet_01v8[cdd] + @m.xdac.xbuffer.xstage2.xm6.msky130_fd_pr__pfet_01v8[cgdo] + @m.xdac.xbuffer.xstage2.xm6.msky130_fd_pr__pfet_01v8[capbd]
let c11g = @m.xdac.xbuffer.xstage3.xm11.msky130_fd_pr__nfet_01v8[cgg] + @m.xdac.xbuffer.xstage3.xm11.msky130_fd_pr__nfet_01v8[cgso] + @m.xdac.xbuffer.xstage3.xm11.msky130_fd_pr__nfet_01v8[cgdo]
let c9gd = abs(@m.xdac.xbuffer.xfvf.xm9.msky130_fd_pr__nfet_01v8_lvt[cgd]) + @m.xdac.xbuffer.xfvf.xm9.msky130_fd_pr__nfet_01v8_lvt[cgdo]
let c2_ff = 1e15 * (c5d + c6d + c11g + c9gd)

let c5g = @m.xdac.xbuffer.xstage2.xm5.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdac.xbuffer.xstage2.xm5.msky130_fd_pr__nfet_01v8_lvt[cgso] + @m.xdac.xbuffer.xstage2.xm5.msky130_fd_pr__nfet_01v8_lvt[cgdo]
let cffg = @m.xdac.xbuffer.xstage3.xmff.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdac.xbuffer.xstage3.xmff.msky130_fd_pr__nfet_01v8_lvt[cgso] + @m.xdac.xbuffer.xstage3.xmff.msky130_fd_pr__nfet_01v8_lvt[cgdo]
let c4cd = @m.xdac.xbuffer.xstage1.xm4c.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xdac.xbuffer.xstage1.xm4c.msky130_fd_pr__nfet_01v8_lvt[cgdo] + @m.xdac.xbuffer.xstage1.xm4c.msky130_fd_pr__nfet_01v8_lvt[capbd]
let c7bd = @m.xdac.xbuffer.xstage1.xm7b.msky130_fd_pr__pfet_01v8[cdd] + @m.xdac.xbuffer.xstage1.xm7b.msky130_fd_pr__pfet_01v8[cgdo] + @m.xdac.xbuffer.xstage1.xm7b.msky130_fd_pr__pfet_01v8[capbd]
let c1_ff = 1e15 * (c5g + cffg + c4cd + c7bd)

let c9s = @m.xdac.xbuffer.xfvf.xm9.msky130_fd_pr__nfet_01v8_lvt[css] + @m.xdac.xbuffer.xfvf.xm9.msky130_fd_pr__nfet_01v8_lvt[cgso]
let c10d = @m.xdac.xbuffer.xfvf.xm10.msky130_fd_pr__nfet_01v8[cdd] + @m.xdac.xbuffer.xfvf.xm10.msky130_fd_pr__nfet_01v8[cgdo] + @m.xdac.xbuffer.xfvf.xm10.msky130_fd_pr__nfet_01v8[capbd]
let cx_ff = 1e15 * (c9s + c10d)

let c12g = @m.xdac.xbuffer.xstage3.xm12.msky130_fd_pr__pfet_01v8[cgg] + @m.xdac.xbuffer.xstage3.xm12.msky130_fd_pr__pfet_01v8[cgso] + @m.xdac.xbuffer.xstage3.xm12.msky130_fd_pr__pfet_01v8[cgdo] + @m.xdac.xbuffer.xstage3.xm12.msky130_fd_pr__pfet_01v8[cdd] + @m.xdac.xbuffer.xstage3.xm12.msky130_fd_pr__pfet_01v8[capbd]
let c13g = 4 * (@m.xdac.xbuffer.xstage3.xm13a.msky130_fd_pr__pfet_01v8[cgg] + @m.xdac.xbuffer.xstage3.xm13a.msky130_fd_pr__pfet_01v8[cgso] + @m.xdac.xbuffer.xstage3.xm13a.msky130_fd_pr__pfet_01v8[cgdo])
let c11d = @m.xdac.xbuffer.xstage3.xm11.msky130_fd_pr__nfet_01v8[cdd] + @m.xdac.xbuffer.xstage3.xm11.msky130_fd_pr__nfet_01v8[cgdo] + @m.xdac.xbuffer.xstage3.xm11.msky130_fd_pr__nfet_01v8[capbd]
let cmirror_ff = 1e15 * (c12g + c13g + c11d)

let c1d = @m.xdac.xbuffer.xstage1.xm1.msky130_fd_pr__pfet_01v8_lvt[cdd] + @m.xdac.xbuffer.xstage1.xm1.msky130_fd_pr__pfet_01v8_lvt[cgdo] + @m.xdac.xbuffer.xstage1.xm1.msky130_fd_pr__pfet_01v8_lvt[capbd]
let c4d = @m.xdac.xbuffer.xstage1.xm4.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xdac.xbuffer.xstage1.xm4.msky130_fd_pr__nfet_01v8_lvt[cgdo] + @m.xdac.xbuffer.xstage1.xm4.msky130_fd_pr__nfet_01v8_lvt[capbd]
let c4cs = @m.xdac.xbuffer.xstage1.xm4c.msky130_fd_pr__nfet_01v8_lvt[css] + @m.xdac.xbuffer.xstage1.xm4c.msky130_fd_pr__nfet_01v8_lvt[cgso] + @m.xdac.xbuffer.xstage1.xm4c.msky130_fd_pr__nfet_01v8_lvt[capbs]
let cfold_ff = 1e15 * (c1d + c4d + c4cs)

let c3g = @m.xdac.xbuffer.xstage1.xm3.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdac.xbuffer.xstage1.xm3.msky130_fd_pr__nfet_01v8_lvt[cgso] + @m.xdac.xbuffer.xstage1.xm3.msky130_fd_pr__nfet_01v8_lvt[cgdo]
let c3cd = @m.xdac.xbuffer.xstage1.xm3c.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xdac.xbuffer.xstage1.xm3c.msky130_fd_pr__nfet_01v8_lvt[cgdo] + @m.xdac.xbuffer.xstage1.xm3c.msky130_fd_pr__nfet_01v8_lvt[capbd]
let c7ad = @m.xdac.xbuffer.xstage1.xm7a.msky130_fd_pr__pfet_01v8[cdd] + @m.xdac.xbuffer.xstage1.xm7a.msky130_fd_pr__pfet_01v8[cgdo] + @m.xdac.xbuffer.xstage1.xm7a.msky130_fd_pr__pfet_01v8[capbd]
let cd2_ff = 1e15 * (2 * c3g + c3cd + c7ad)

let c7d = @m.xdac.xbuffer.xfvf.xm7.msky130_fd_pr__pfet_01v8[cdd] + @m.xdac.xbuffer.xfvf.xm7.msky130_fd_pr__pfet_01v8[cgdo] + @m.xdac.xbuffer.xfvf.xm7.msky130_fd_pr__pfet_01v8[capbd]
let c9d = @m.xdac.xbuffer.xfvf.xm9.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xdac.xbuffer.xfvf.xm9.msky130_fd_pr__nfet_01v8_lvt[cgdo] + @m.xdac.xbuffer.xfvf.xm9.msky130_fd_pr__nfet_01v8_lvt[capbd]
let c10g = @m.xdac.xbuffer.xfvf.xm10.msky130_fd_pr__nfet_01v8[cgg] + @m.xdac.xbuffer.xfvf.xm10.msky130_fd_pr__nfet_01v8[cgso] + @m.xdac.xbuffer.xfvf.xm10.msky130_fd_pr__nfet_01v8[cgdo]
let cy_ff = 1e15 * (c7d + c9d + c10g)

* MIM CAPACITORS AT THE CORNER
let cm1_ff = 1e15 * (@c.xdac.xbuffer.xcm1a.c1[capacitance] + @c.xdac.xbuffer.xcm1b.c1[capacitance])
let cm2_ff = 1e15 * @c.xdac.xbuffer.xcm2.c1[capacitance]
let cv2_mim_ff = 1e15 * @c.xdac.xbuffer.xstage2.xc2.c1[capacitance]
let cy_mim_ff = 1e15 * @c.xdac.xbuffer.xfvf.xcy.c1[capacitance]

* OPERATING POINT
let vout_v = v(vout)
let v1_v = v(xdac.xbuffer.v1)
let v2_v = v(xdac.xbuffer.v2)
let x_v = v(xdac.xbuffer.x)
let y_v = v(xdac.xbuffer.y)
echo "vout_v = $&vout_v"
echo "v1_v = $&v1_v"
echo "v2_v = $&v2_v"
echo "x_v = $&x_v"
echo "y_v = $&y_v"
echo "id_tail_ua = $&id_tail_ua"
echo "id1_ua = $&id1_ua"
echo "gm1_ms = $&gm1_ms"
echo "gm1b_ms = $&gm1b_ms"
echo "id_fold_ua = $&id_fold_ua"
echo "gm_cascode_ms = $&gm_cascode_ms"
echo "gm_mirror_ms = $&gm_mirror_ms"
echo "id2_ua = $&id2_ua"
echo "gm2_ms = $&gm2_ms"
echo "gain2_db = $&gain2_db"
echo "id9_ua = $&id9_ua"
echo "gm9_ms = $&gm9_ms"
echo "id10_ua = $&id10_ua"
echo "gm10_ms = $&gm10_ms"
echo "r_fvf_ohm = $&r_fvf_ohm"
echo "id11_ua = $&id11_ua"
echo "gm11_ms = $&gm11_ms"
echo "gm12_ms = $&gm12_ms"
echo "id13_ua = $&id13_ua"
echo "gm13_ms = $&gm13_ms"
echo "idff_ua = $&idff_ua"
echo "gmff_ms = $&gmff_ms"
echo "gm3_ms = $&gm3_ms"
echo "gml_ms = $&gml_ms"
echo "c1_ff = $&c1_ff"
echo "c2_ff = $&c2_ff"
echo "cx_ff = $&cx_ff"
echo "cmirror_ff = $&cmirror_ff"
echo "cfold_ff = $&cfold_ff"
echo "cd2_ff = $&cd2_ff"
echo "cy_ff = $&cy_ff"
echo "cm1_ff = $&cm1_ff"
echo "cm2_ff = $&cm2_ff"
echo "cv2_mim_ff = $&cv2_mim_ff"
echo "cy_mim_ff = $&cy_mim_ff"
quit 0
.endc

.end
