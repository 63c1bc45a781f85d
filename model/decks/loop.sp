model loop: Tian-probe loop gain of the buffer at mid-scale code into 20 pF

.include @HEADER@
.include @NETLIST@

.param code = 128
.param cload = 20p
.param rref = 2
.param inject = 0

.include @ROOT@/benches/supplies.inc
.include @ROOT@/benches/range.inc
.include @ROOT@/benches/code.inc

* DAC WITH THE LOOP OPENED AT VOUT
XLADDER b7 b6 b5 b4 b3 b2 b1 b0 refh refl vlad vdd 0 ladder
XBUFFER vlad vfb vout refl range ibias vdd 0 buffer
VPROBE vout vfb dc 0 ac {1 - inject}
IPROBE 0 vfb dc 0 ac {inject}
CLOAD vout 0 {cload}

.control
set num_threads=1
save v(vout) v(vfb) i(vprobe)
op

* The sweep starts at 0.1 Hz, below the dominant pole, so the first point
* gives the DC loop gain.
ac dec 40 0.1 2g
let tv = -v(vout) / v(vfb)
alterparam inject = 1
reset
ac dec 40 0.1 2g
let ia = -i(vprobe)
let ti = ia / (1 - ia)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let gain_db = db(t)
let phase_deg = 180 * cph(t) / pi
wrdata loop.txt gain_db phase_deg
quit 0
.endc

.end
