function: whole DAC stepped through a code sequence into the load

.include $ROOT/ip/buffer.spice
.include $ROOT/ip/rouse_ladder.spice

.param cload = 20p
.param rref = 2

.include $ROOT/benches/supplies.inc
.include $ROOT/benches/range.inc
.include $ROOT/benches/function_bus.inc

XDAC vdd 0 refh refl ibias range b7 b6 b5 b4 b3 b2 b1 b0 vout rouse_ladder
CLOAD vout 0 {cload}

.control
set num_threads=1
save v(vout)
tran 0.1n 5.6u 0 1n
wrdata function.txt v(vout)
quit 0
.endc

.end
