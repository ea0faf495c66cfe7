* bootstrap: gate line BOOT at IN + VDD while EN is high, at VSS while it is low
* Written by tools/switches_schematic.py, not from the layout.
.subckt bootstrap IN EN BOOT VDD VSS
* CLOCK
XIP_1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XIP_2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XIN_1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XIN_2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XDP ENBB ENB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XDN ENBB ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XEP ENBD ENBB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XEN ENBD ENBB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
* BOOST CAPACITOR
XC_1 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_2 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_3 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_4 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_5 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_6 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_7 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_8 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_9 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_10 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_11 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_12 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_13 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_14 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_15 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_16 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_17 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_18 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_19 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_20 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_21 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_22 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_23 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_24 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_25 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_26 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_27 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_28 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_29 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_30 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_31 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_32 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_33 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_34 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_35 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_36 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_37 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_38 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_39 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_40 CT X CT CT sky130_fd_pr__pfet_01v8_lvt w=10 l=6
* CHARGE, BOOST AND DISCHARGE
XN1_1 X ENBD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XN1_2 X ENBD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XP2_1 CT BOOT VDD CT sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
XP2_2 CT BOOT VDD CT sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
XP3 BOOT P CT CT sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
XN4_1 X BOOT IN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XN4_2 X BOOT IN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XN5 P BOOT X VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XN6 P EN X VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XP7 P EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XN9_1 BOOT VDD M VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XN9_2 BOOT VDD M VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XN9_3 BOOT VDD M VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XN9_4 BOOT VDD M VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XN8_1 M ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XN8_2 M ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XN8_3 M ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
XN8_4 M ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
.ends
