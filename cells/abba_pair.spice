* abba_pair: nfet_01v8_lvt pair, four fingers a side of w = 2 um, l = 0.35 um, common source S
.subckt abba_pair DA DB GA GB S VSS
XA1 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XA2 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XA3 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XA4 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XB1 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XB2 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XB3 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XB4 DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
.ends abba_pair
