* RANGE PIN
* Static, driven from the supply through the same 1k as the code bus.
.param range = 0
VRANGES range_source 0 {range * vdd}
RRANGE range_source range 1k
