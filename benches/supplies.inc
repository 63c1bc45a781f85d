* SUPPLY AND BIAS
* IBIAS has its own source, so the supply current is the IP's alone.
VDDS vdd 0 {vdd}
VBIAS bias_supply 0 1.8
IBIAS bias_supply ibias 10u

* REFERENCES
* Each reference has its own source resistance, which follows rref unless a
* bench sets it alone.
.param rrefh = {rref}
.param rrefl = {rref}
VREFHS refh_source 0 0.5
RREFH refh_source refh {rrefh}
VREFLS refl_source 0 0.1
RREFL refl_source refl {rrefl}
