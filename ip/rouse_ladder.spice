.subckt rouse_ladder VDD VSS VREFH VREFL IBIAS RANGE B7 B6 B5 B4 B3 B2 B1 B0 VOUT

XLADDER B7 B6 B5 B4 B3 B2 B1 B0 VREFH VREFL VLAD VDD VSS ladder
XBUFFER VLAD VOUT VOUT VREFL RANGE IBIAS VDD VSS buffer

.ends rouse_ladder
