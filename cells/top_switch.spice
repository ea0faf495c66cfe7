* top_switch: top plate to VCM while its boosted gate BOOT is high
* Written by tools/switches_schematic.py, not from the layout.
.subckt top_switch TOP VCM BOOT VSS
XS_1 TOP BOOT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XS_2 TOP BOOT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XS_3 TOP BOOT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XS_4 TOP BOOT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XS_5 TOP BOOT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XS_6 TOP BOOT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XS_7 TOP BOOT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XS_8 TOP BOOT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XS_9 TOP BOOT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XS_10 TOP BOOT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XS_11 TOP BOOT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XS_12 TOP BOOT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XS_13 TOP BOOT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XS_14 TOP BOOT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XS_15 TOP BOOT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XS_16 TOP BOOT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XS_17 TOP BOOT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XS_18 TOP BOOT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XS_19 TOP BOOT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XS_20 TOP BOOT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XS_21 TOP BOOT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XS_22 TOP BOOT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XS_23 TOP BOOT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XS_24 TOP BOOT VCM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
.ends
