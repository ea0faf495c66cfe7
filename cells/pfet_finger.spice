* pfet_finger: three fingers of pfet_01v8_lvt, w = 2 um, l = 0.35 um, in its n+ guard ring
.subckt pfet_finger D G S VDD
XM1 D G S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XM2 D G S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XM3 D G S VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
.ends pfet_finger
