inner_loop: return ratio of the inner Miller loop, Tian probe between X and Cm2

* The blocks of the buffer are joined here as in buffer, except that Cm2
* plates reach X through the probe, so this bench holds the schematic only. The
* outer loop stays closed around the DAC.

.param code = 128
.param cload = 20p
.param inject = 0
.param rref = 2

.include $ROOT/benches/supplies.inc
.include $ROOT/benches/range.inc
.include $ROOT/benches/code.inc

XLADDER b7 b6 b5 b4 b3 b2 b1 b0 refh refl vlad vdd 0 ladder
XBIAS ibias vbp vbn vdd 0 bias
XSTAGE1 vlad fb v1 vbp vbn vdd 0 stage1
XSTAGE2 v1 v2 vbp vdd 0 stage2
XFVF v2 x y vbp vdd 0 fvf
XSTAGE3 v1 v2 vout vdd 0 stage3
XFEEDBACK vout fb refl range narrow wide vdd 0 feedback
XCM1A v1 vout sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
XCM1B p1 vout sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
XCM2A v1 xc sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XCM2B p2 xc sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XSC1 v1 narrow p1 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
XSC2 v1 narrow p2 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
XHC1 p1 wide 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XHC2 p2 wide 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VPROBE x xc dc 0 ac {1 - inject}
IPROBE 0 xc dc 0 ac {inject}
CLOAD vout 0 {cload}

.control
set num_threads=1
save v(x) v(xc) i(vprobe)
op
ac dec 40 1k 5g
let tv = -v(x) / v(xc)
alterparam inject = 1
reset
ac dec 40 1k 5g
let ia = -i(vprobe)
let ti = ia / (1 - ia)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 * cph(t) / pi
set wr_singlescale
wrdata inner_loop.txt tdb tph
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
    let wrapped = phc - 360 * floor((phc + 180) / 360)
    let margin = 180 - abs(wrapped)
    let ugf = fc
    if margin < pm
      let pm = margin
    end
    let crossings = crossings + 1
  end
  let k = k + 1
end
if crossings = 0
  echo "inner_loop: no unity-gain crossing"
  quit 1
end
* The loop gain rises through Cm2 at low frequency, so the last crossing is
* the one where it falls through 0 dB.
let ugf_mhz = ugf / 1e6
echo "inner_ugf_mhz = $&ugf_mhz"
echo "inner_pm_deg = $&pm"
echo "inner_crossings = $&crossings"
quit 0
.endc

.end
