* cdac_example: split array of J = (8, 3, 2, 1, 1), 16 units of cap_mim_m3_1, top plate first
.subckt cdac_example TOP A2 A3 A4 A5 S2 S3 S4 S5 AU SU VSS
* ADDER GROUPS
XA2a TOP A2 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XA2b TOP A2 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XA2c TOP A2 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XA3a TOP A3 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XA3b TOP A3 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XA4 TOP A4 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XA5 TOP A5 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
* SUBTRACTOR GROUPS
XS2a TOP S2 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XS2b TOP S2 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XS2c TOP S2 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XS3a TOP S3 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XS3b TOP S3 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XS4 TOP S4 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XS5 TOP S5 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
* UNIT CAPACITORS
XAU TOP AU sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XSU TOP SU sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
.ends cdac_example
