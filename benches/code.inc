* STATIC CODE BUS
VB7 b7_source 0 {vdd * (floor(code / 128) - 2 * floor(code / 256))}
VB6 b6_source 0 {vdd * (floor(code / 64) - 2 * floor(code / 128))}
VB5 b5_source 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
VB4 b4_source 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
VB3 b3_source 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
VB2 b2_source 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
VB1 b1_source 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
VB0 b0_source 0 {vdd * (code - 2 * floor(code / 2))}
RB7 b7_source b7 1k
RB6 b6_source b6 1k
RB5 b5_source b5 1k
RB4 b4_source b4 1k
RB3 b3_source b3 1k
RB2 b2_source b2 1k
RB1 b1_source b1 1k
RB0 b0_source b0 1k
