carry: major carry of the whole DAC at the bit that carry gives, up at 100 ns and back at 350 ns

.include $ROOT/ip/buffer.spice
.include $ROOT/ip/rouse_ladder.spice

.param cload = 20p
.param carry = 7
.param rref = 2

.include $ROOT/benches/supplies.inc
.include $ROOT/benches/range.inc

* CODE BUS
* Bit {carry} and every bit below it switch in opposite directions at the same
* edges, from code 2^carry - 1 to 2^carry at 100 ns and back at 350 ns. The
* bits above stay low.
VB7 b7_source 0 pwl(0 {7 < carry ? vdd : 0} 99.9n {7 < carry ? vdd : 0} 100.1n {7 == carry ? vdd : 0} 349.9n {7 == carry ? vdd : 0} 350.1n {7 < carry ? vdd : 0})
VB6 b6_source 0 pwl(0 {6 < carry ? vdd : 0} 99.9n {6 < carry ? vdd : 0} 100.1n {6 == carry ? vdd : 0} 349.9n {6 == carry ? vdd : 0} 350.1n {6 < carry ? vdd : 0})
VB5 b5_source 0 pwl(0 {5 < carry ? vdd : 0} 99.9n {5 < carry ? vdd : 0} 100.1n {5 == carry ? vdd : 0} 349.9n {5 == carry ? vdd : 0} 350.1n {5 < carry ? vdd : 0})
VB4 b4_source 0 pwl(0 {4 < carry ? vdd : 0} 99.9n {4 < carry ? vdd : 0} 100.1n {4 == carry ? vdd : 0} 349.9n {4 == carry ? vdd : 0} 350.1n {4 < carry ? vdd : 0})
VB3 b3_source 0 pwl(0 {3 < carry ? vdd : 0} 99.9n {3 < carry ? vdd : 0} 100.1n {3 == carry ? vdd : 0} 349.9n {3 == carry ? vdd : 0} 350.1n {3 < carry ? vdd : 0})
VB2 b2_source 0 pwl(0 {2 < carry ? vdd : 0} 99.9n {2 < carry ? vdd : 0} 100.1n {2 == carry ? vdd : 0} 349.9n {2 == carry ? vdd : 0} 350.1n {2 < carry ? vdd : 0})
VB1 b1_source 0 pwl(0 {1 < carry ? vdd : 0} 99.9n {1 < carry ? vdd : 0} 100.1n {1 == carry ? vdd : 0} 349.9n {1 == carry ? vdd : 0} 350.1n {1 < carry ? vdd : 0})
VB0 b0_source 0 pwl(0 {0 < carry ? vdd : 0} 99.9n {0 < carry ? vdd : 0} 100.1n {0 == carry ? vdd : 0} 349.9n {0 == carry ? vdd : 0} 350.1n {0 < carry ? vdd : 0})
RB7 b7_source b7 1k
RB6 b6_source b6 1k
RB5 b5_source b5 1k
RB4 b4_source b4 1k
RB3 b3_source b3 1k
RB2 b2_source b2 1k
RB1 b1_source b1 1k
RB0 b0_source b0 1k

XDAC vdd 0 refh refl ibias range b7 b6 b5 b4 b3 b2 b1 b0 vout rouse_ladder
CLOAD vout 0 {cload}

.control
set num_threads=1
save v(vout)
tran 0.1n 600n 0 0.1n
wrdata carry.txt v(vout)
quit 0
.endc

.end
