model long record: 10,000 codes at 300 ns into 20 pF

.param vdd = 1.8
.param cload = 20p
.param rref = 2

.include @ROOT@/benches/supplies.inc
.include @ROOT@/benches/range.inc
.include @BITS@
.include @PARAMETERS@

NDAC vdd 0 refh refl ibias range b7 b6 b5 b4 b3 b2 b1 b0 vout @MODEL@
CLOAD vout 0 {cload}

.control
pre_osdi @OSDI@
set num_threads=1
save v(vout)

* The step of 300 ns puts the linearized points just before each code
* change, which comes 1 ns after each multiple of 300 ns.
tran 300n @STOP@ 0 2n
linearize v(vout)
wrdata @OUTPUT@ v(vout)
quit 0
.endc

.end
