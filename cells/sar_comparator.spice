* sar_comparator: strong-arm latch, inverter buffers and NOR SR latch, one instance a finger
* Written by tools/comparator_sizing.py from the operating point at VCM = 0.6 V, not from the layout.
* Target 180 uV rms: 107.5 fF on each P node (58.7 fF as the nfet capacitor), 123.8 uA a side at ss_cold.
* corner   uA/um   gm/Id   gamma   Vth     fF needed
* tt       4.060   16.07   1.615   0.532   50.8
* ss_cold  1.140   23.61   1.247   0.616   17.9
* ff_hot   8.020   11.76   1.795   0.456   107.5
.subckt sar_comparator INP INN CLKC OUTP OUTN VDD VSS
* STRONG-ARM
XT1 TAIL CLKC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35
XT2 TAIL CLKC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35
XT3 TAIL CLKC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35
XT4 TAIL CLKC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35
XT5 TAIL CLKC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35
XT6 TAIL CLKC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35
XT7 TAIL CLKC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35
XT8 TAIL CLKC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35
XIA1 PA INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35
XIA2 PA INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35
XIA3 PA INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35
XIA4 PA INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35
XIA5 PA INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35
XIA6 PA INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35
XIA7 PA INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35
XIA8 PA INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35
XIB1 PB INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35
XIB2 PB INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35
XIB3 PB INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35
XIB4 PB INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35
XIB5 PB INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35
XIB6 PB INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35
XIB7 PB INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35
XIB8 PB INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35
XCA1 VSS PA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2
XCB1 VSS PB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2
XNA1 XA XB PA VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNA2 XA XB PA VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNB1 XB XA PB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNB2 XB XA PB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA1 XA XB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
XPA2 XA XB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
XPB1 XB XA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
XPB2 XB XA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
XRA1 XA CLKC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
XRA2 XA CLKC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
XRB1 XB CLKC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
XRB2 XB CLKC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
XRC1 PA CLKC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XRC2 PA CLKC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XRD1 PB CLKC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XRD2 PB CLKC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
* BUFFERS
XBAP1 SA XA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XBAP2 SA XA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XBAN1 SA XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XBBP1 SB XB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XBBP2 SB XB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XBBN1 SB XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
* NOR LATCH
XLAP1 LA SA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XLAP2 LA SA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XLAQ1 OUTN OUTP LA VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XLAQ2 OUTN OUTP LA VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XLAN1 OUTN SA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XLAN2 OUTN SA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XLAM1 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XLAM2 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XLBP1 LB SB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XLBP2 LB SB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XLBQ1 OUTP OUTN LB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XLBQ2 OUTP OUTN LB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XLBN1 OUTP SB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XLBN2 OUTP SB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XLBM1 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XLBM2 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
.ends sar_comparator
