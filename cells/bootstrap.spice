* bootstrap: gate line BOOT at IN + VDD while EN is high, at VSS while it is low
* Written by tools/switches_schematic.py, not from the layout.
.subckt bootstrap IN EN BOOT VDD VSS
* CLOCK
XIP_1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XIP_2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XIN_1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XIN_2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XDP ENBB ENB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XDN ENBB ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1
XEP ENBD ENBB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XEN ENBD ENBB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
* BOOST CAPACITOR
XC_1 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_2 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_3 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_4 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_5 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_6 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_7 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_8 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_9 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_10 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_11 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_12 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_13 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_14 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_15 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_16 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_17 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_18 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_19 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_20 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_21 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_22 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_23 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_24 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_25 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_26 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_27 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_28 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_29 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_30 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_31 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_32 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_33 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_34 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_35 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_36 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_37 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_38 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_39 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_40 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_41 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_42 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_43 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_44 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_45 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_46 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_47 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
XC_48 X CT X X sky130_fd_pr__pfet_01v8_lvt w=10 l=6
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
