mim unit: ac current of one cap_mim_m3_1 at tt
.lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt
V1 top 0 dc 0 ac 1
X1 top 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
.control
ac lin 1 1meg 1meg
let cap = -imag(i(v1)) / (2 * pi * 1e6)
print cap
.endc
.end
