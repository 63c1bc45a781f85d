linearity: DC transfer of the whole DAC over all 256 codes

.include $ROOT/ip/buffer.spice
.include $ROOT/ip/rouse_ladder.spice

.param cload = 20p
.param rref = 2

.include $ROOT/benches/supplies.inc
.include $ROOT/benches/range.inc

* CODE BUS
* One DC sweep steps VCODE through the codes. Each bit source rounds the code before
* taking its bit, because the sweep's running sum is not an exact integer.
VCODE code 0 0
BB7 b7_source 0 v = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
BB6 b6_source 0 v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
BB5 b5_source 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
BB4 b4_source 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
BB3 b3_source 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
BB2 b2_source 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
BB1 b1_source 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
BB0 b0_source 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
RB7 b7_source b7 1k
RB6 b6_source b6 1k
RB5 b5_source b5 1k
RB4 b4_source b4 1k
RB3 b3_source b3 1k
RB2 b2_source b2 1k
RB1 b1_source b1 1k
RB0 b0_source b0 1k

* SWEEP CONTINUATION
* In HSPICE compatibility this ngspice solves each point of an analog-only DC
* sweep from scratch, and the closed-loop buffer then needs gmin stepping at
* every code. The idle bridge makes the circuit event-driven, so each code
* starts from the previous one.
AWARM [0] [warm] warm_bridge
.model warm_bridge adc_bridge

XDAC vdd 0 refh refl ibias range b7 b6 b5 b4 b3 b2 b1 b0 vout rouse_ladder
CLOAD vout 0 {cload}

.control
set num_threads=1
save v(vout) i(vrefhs) i(vrefls)

* A code that fails Newton from its neighbour falls back to gmin stepping.
* Few iterations per point make that fallback start early.
option itl2=20

* Reltol is tight because Newton from the neighbouring code closes slowly on
* the bit-0 switch node. At the default, codes with bit 0 set stopped 5 uV
* short there and 20 nV short at VOUT at ff_hot.
option reltol=1e-6
dc vcode 0 255 1
wrdata linearity.txt v(vout)

* STATIC REFERENCE CURRENT
* The largest current that either reference sources or sinks over the codes,
* the figure that the port table gives the reference driver.
let ref_static_ua = 1e6 * max(vecmax(abs(i(vrefhs))), vecmax(abs(i(vrefls))))
if not (ref_static_ua > 0 and ref_static_ua < 1e4)
  echo "linearity: no reference current"
  quit 1
end
echo "ref_static_ua = $&ref_static_ua"
quit 0
.endc

.end
