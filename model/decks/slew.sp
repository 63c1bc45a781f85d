model slew: buffer alone as a follower into 20 pF, input stepped over the ladder's range

.include @HEADER@
.include @NETLIST@

.param cload = 20p
.param range = @RANGE@

VDDS vdd 0 {vdd}
VBIAS bias_supply 0 1.8
IBIAS bias_supply ibias 10u

* RANGE
* At RANGE = 1 the output steps twice as far through the divider to VREFL.
VREFLS refl 0 0.1
VRANGES range 0 {range * vdd}

* INPUT STEP
* 0.1 to 0.5 V with 1 ns edges through the ladder's output resistance.
VSTEP step 0 pwl(0 0.1 99.5n 0.1 100.5n 0.5 599.5n 0.5 600.5n 0.1)
RSTEP step vin 4k
XBUFFER vin vout vout refl range ibias vdd 0 buffer
CLOAD vout 0 {cload}

.control
set num_threads=1
save v(vout)
tran 0.1n 1.1u 0 0.5n
wrdata @OUTPUT@ v(vout)
quit 0
.endc

.end
