* nmos_mirror: 1:4 mirror of nfet_01v8_lvt, w = 2 um, l = 1 um a finger
.subckt nmos_mirror IN OUT VSS
* DIODE DEVICE
XR1 IN IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XR2 IN IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
* OUTPUT DEVICE
XO1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XO2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XO3 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XO4 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XO5 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XO6 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XO7 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XO8 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
.ends nmos_mirror
