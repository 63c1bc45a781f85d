carry: mid-scale carry of the whole DAC, code 127 to 128 at 100 ns and back at 500 ns

.include $ROOT/ip/buffer.spice
.include $ROOT/ip/rouse_ladder.spice

.param cload = 20p
.param rref = 2

.include $ROOT/benches/supplies.inc

* CODE BUS
* B7 and the seven lower bits switch in opposite directions at the same edges.
VB7 b7_source 0 pwl(0 0 99.9n 0 100.1n {vdd} 499.9n {vdd} 500.1n 0)
VBL low_source 0 pwl(0 {vdd} 99.9n {vdd} 100.1n 0 499.9n 0 500.1n {vdd})
RB7 b7_source b7 1k
RB6 low_source b6 1k
RB5 low_source b5 1k
RB4 low_source b4 1k
RB3 low_source b3 1k
RB2 low_source b2 1k
RB1 low_source b1 1k
RB0 low_source b0 1k

XDAC vdd 0 refh refl ibias b7 b6 b5 b4 b3 b2 b1 b0 vout rouse_ladder
CLOAD vout 0 {cload}

.control
set num_threads=1
save v(vout)
tran 0.1n 900n 0 0.1n
wrdata carry.txt v(vout)
quit 0
.endc

.end
