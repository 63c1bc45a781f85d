* FULL-SCALE CODE STEPS
* Code 0 to 255 at 100 ns and back at 1.1 us, every bit from one source.
VBITS bits 0 pwl(0 0 99.9n 0 100.1n {vdd} 1099.9n {vdd} 1100.1n 0)
RB7 bits b7 1k
RB6 bits b6 1k
RB5 bits b5 1k
RB4 bits b4 1k
RB3 bits b3 1k
RB2 bits b2 1k
RB1 bits b1 1k
RB0 bits b0 1k
