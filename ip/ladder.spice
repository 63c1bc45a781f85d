.subckt ladder_drive B GH GL VDD VSS

* INPUT INVERTERS
XMNI BN B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPI BN B VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNB BB BN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB BB BN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DELAY CHAIN
* C3 releases GH and C4 releases GL. Taking the two from one chain puts GH
* one stage ahead of GL, which makes up for the higher gate voltage that the
* VREFH switch needs before it conducts.
XMNC1 C1 BB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC1 C1 BB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNC2 C2 C1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC2 C2 C1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNC3 C3 C2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.35 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ longer pull-down sets the dead time before GH rises
XMPC3 C3 C2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNC4 C4 C3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC4 C4 C3 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* NON-OVERLAP GATES
* SH = NOR(BN, C3) and SL = NOR(BB, C4). Each switch opens on the first
* input and closes only after the chain.
XMNH1 SH BN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNH2 SH C3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPH1 PH BN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series stack, twice the inverter pfet
XMPH2 SH C3 PH VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNL1 SL BB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNL2 SL C4 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPL1 PL BB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series stack, twice the inverter pfet
XMPL2 SL C4 PL VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* GATE BUFFERS
XMNH3 SHB SH VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPH3 SHB SH VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNH4 GH SHB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the GL stage for twice the switch, so both gates share one edge rate
XMPH4 GH SHB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNL3 SLB SL VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPL3 SLB SL VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNL4 GL SLB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPL4 GL SLB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* WIRE LOAD
CGH GH VSS 10f $ estimated wire load
CGL GL VSS 10f $ estimated wire load

.ends ladder_drive


.subckt ladder B7 B6 B5 B4 B3 B2 B1 B0 VREFH VREFL VLAD VDD VSS

* BIT DRIVERS
XD7 B7 GH7 GL7 VDD VSS ladder_drive
XD6 B6 GH6 GL6 VDD VSS ladder_drive
XD5 B5 GH5 GL5 VDD VSS ladder_drive
XD4 B4 GH4 GL4 VDD VSS ladder_drive
XD3 B3 GH3 GL3 VDD VSS ladder_drive
XD2 B2 GH2 GL2 VDD VSS ladder_drive
XD1 B1 GH1 GL1 VDD VSS ladder_drive
XD0 B0 GH0 GL0 VDD VSS ladder_drive

* SWITCHES
* Every bit has the same switches and driver, so every switch node moves at
* the same time. The VREFH switch is twice as wide for the same resistance
* at its lower gate drive.
XSH7 SW7 GH7 VREFH VSS sky130_fd_pr__nfet_01v8 l=0.15 w=70 nf=14 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ 28 Ohm at ss_cold, 0.35 % of a 2R leg
XSL7 SW7 GL7 VREFL VSS sky130_fd_pr__nfet_01v8 l=0.15 w=35 nf=7 ad=10.15 as=10.15 pd=70.58 ps=70.58 $ 25 Ohm at ss_cold
XSH6 SW6 GH6 VREFH VSS sky130_fd_pr__nfet_01v8 l=0.15 w=70 nf=14 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ same as bit 7
XSL6 SW6 GL6 VREFL VSS sky130_fd_pr__nfet_01v8 l=0.15 w=35 nf=7 ad=10.15 as=10.15 pd=70.58 ps=70.58
XSH5 SW5 GH5 VREFH VSS sky130_fd_pr__nfet_01v8 l=0.15 w=70 nf=14 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ same as bit 7
XSL5 SW5 GL5 VREFL VSS sky130_fd_pr__nfet_01v8 l=0.15 w=35 nf=7 ad=10.15 as=10.15 pd=70.58 ps=70.58
XSH4 SW4 GH4 VREFH VSS sky130_fd_pr__nfet_01v8 l=0.15 w=70 nf=14 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ same as bit 7
XSL4 SW4 GL4 VREFL VSS sky130_fd_pr__nfet_01v8 l=0.15 w=35 nf=7 ad=10.15 as=10.15 pd=70.58 ps=70.58
XSH3 SW3 GH3 VREFH VSS sky130_fd_pr__nfet_01v8 l=0.15 w=70 nf=14 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ same as bit 7
XSL3 SW3 GL3 VREFL VSS sky130_fd_pr__nfet_01v8 l=0.15 w=35 nf=7 ad=10.15 as=10.15 pd=70.58 ps=70.58
XSH2 SW2 GH2 VREFH VSS sky130_fd_pr__nfet_01v8 l=0.15 w=70 nf=14 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ same as bit 7
XSL2 SW2 GL2 VREFL VSS sky130_fd_pr__nfet_01v8 l=0.15 w=35 nf=7 ad=10.15 as=10.15 pd=70.58 ps=70.58
XSH1 SW1 GH1 VREFH VSS sky130_fd_pr__nfet_01v8 l=0.15 w=70 nf=14 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ same as bit 7
XSL1 SW1 GL1 VREFL VSS sky130_fd_pr__nfet_01v8 l=0.15 w=35 nf=7 ad=10.15 as=10.15 pd=70.58 ps=70.58
XSH0 SW0 GH0 VREFH VSS sky130_fd_pr__nfet_01v8 l=0.15 w=70 nf=14 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ same as bit 7
XSL0 SW0 GL0 VREFL VSS sky130_fd_pr__nfet_01v8 l=0.15 w=35 nf=7 ad=10.15 as=10.15 pd=70.58 ps=70.58

* BIT LEGS
XRL7A SW7 M7 VSS sky130_fd_pr__res_high_po_5p73 l=70.5 mult=1 $ about 4 kOhm and 0.10 % sigma, short so the ladder nodes recover fast
XRL7B M7 VLAD VSS sky130_fd_pr__res_high_po_5p73 l=70.5 mult=1
XRL6A SW6 M6 VSS sky130_fd_pr__res_high_po_5p73 l=70.5 mult=1
XRL6B M6 N6 VSS sky130_fd_pr__res_high_po_5p73 l=70.5 mult=1
XRL5A SW5 M5 VSS sky130_fd_pr__res_high_po_5p73 l=70.5 mult=1
XRL5B M5 N5 VSS sky130_fd_pr__res_high_po_5p73 l=70.5 mult=1
XRL4A SW4 M4 VSS sky130_fd_pr__res_high_po_5p73 l=70.5 mult=1
XRL4B M4 N4 VSS sky130_fd_pr__res_high_po_5p73 l=70.5 mult=1
XRL3A SW3 M3 VSS sky130_fd_pr__res_high_po_5p73 l=70.5 mult=1
XRL3B M3 N3 VSS sky130_fd_pr__res_high_po_5p73 l=70.5 mult=1
XRL2A SW2 M2 VSS sky130_fd_pr__res_high_po_5p73 l=70.5 mult=1
XRL2B M2 N2 VSS sky130_fd_pr__res_high_po_5p73 l=70.5 mult=1
XRL1A SW1 M1 VSS sky130_fd_pr__res_high_po_5p73 l=70.5 mult=1
XRL1B M1 N1 VSS sky130_fd_pr__res_high_po_5p73 l=70.5 mult=1
XRL0A SW0 M0 VSS sky130_fd_pr__res_high_po_5p73 l=70.5 mult=1
XRL0B M0 N0 VSS sky130_fd_pr__res_high_po_5p73 l=70.5 mult=1

* SERIES CHAIN
XRS6 N6 VLAD VSS sky130_fd_pr__res_high_po_5p73 l=70.5 mult=1
XRS5 N5 N6 VSS sky130_fd_pr__res_high_po_5p73 l=70.5 mult=1
XRS4 N4 N5 VSS sky130_fd_pr__res_high_po_5p73 l=70.5 mult=1
XRS3 N3 N4 VSS sky130_fd_pr__res_high_po_5p73 l=70.5 mult=1
XRS2 N2 N3 VSS sky130_fd_pr__res_high_po_5p73 l=70.5 mult=1
XRS1 N1 N2 VSS sky130_fd_pr__res_high_po_5p73 l=70.5 mult=1
XRS0 N0 N1 VSS sky130_fd_pr__res_high_po_5p73 l=70.5 mult=1

* TERMINATION
XRTA N0 MT VSS sky130_fd_pr__res_high_po_5p73 l=70.5 mult=1
XRTB MT VREFL VSS sky130_fd_pr__res_high_po_5p73 l=70.5 mult=1

* MIDPOINT DELAYS
* Each holds back its bit's edge at VLAD by about the delay of the bits below
* it through the series chain, so a major carry arrives at once.
XCM7 M7 VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCM6 M6 VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* OUTPUT FILTER
XCVLAD VLAD VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, a 4 ns pole with the ladder's one unit, spreads the carry glitch

* SWITCH NODE CAPACITORS
XCSW7 SW7 VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ takes the switches' charge through the dead time
XCSW6 SW6 VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCSW5 SW5 VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCSW4 SW4 VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCSW3 SW3 VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCSW2 SW2 VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCSW1 SW1 VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCSW0 SW0 VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* WIRE LOAD
CSW7 SW7 VSS 5f $ estimated wire load
CSW6 SW6 VSS 5f $ estimated wire load
CSW5 SW5 VSS 5f $ estimated wire load
CSW4 SW4 VSS 5f $ estimated wire load
CSW3 SW3 VSS 5f $ estimated wire load
CSW2 SW2 VSS 5f $ estimated wire load
CSW1 SW1 VSS 5f $ estimated wire load
CSW0 SW0 VSS 5f $ estimated wire load
CVLAD VLAD VSS 10f $ estimated wire load

.ends ladder
