settle: full-scale steps of the whole DAC, code 0 to 255 at 100 ns and back at 600 ns

.include $ROOT/ip/buffer.spice
.include $ROOT/ip/rouse_ladder.spice

.param cload = 20p
.param rref = 2

.include $ROOT/benches/supplies.inc
.include $ROOT/benches/range.inc

* CODE BUS
* Every bit switches together, so one source feeds all eight pins.
VBITS bits 0 pwl(0 0 99.9n 0 100.1n {vdd} 599.9n {vdd} 600.1n 0)
RB7 bits b7 1k
RB6 bits b6 1k
RB5 bits b5 1k
RB4 bits b4 1k
RB3 bits b3 1k
RB2 bits b2 1k
RB1 bits b1 1k
RB0 bits b0 1k

XDAC vdd 0 refh refl ibias range b7 b6 b5 b4 b3 b2 b1 b0 vout rouse_ladder
CLOAD vout 0 {cload}

.control
set num_threads=1
save v(vout)
tran 0.1n 1.1u 0 0.5n
wrdata settle.txt v(vout)
quit 0
.endc

.end
