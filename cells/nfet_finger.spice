* nfet_finger: four fingers of nfet_01v8_lvt, w = 1 um, l = 0.35 um, in its p+ guard ring
.subckt nfet_finger D G S VSS
XM1 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XM2 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XM3 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XM4 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends nfet_finger
