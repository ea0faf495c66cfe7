nmos_mirror bench: ratio error of the 1:4 mirror with the output at half the supply
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/nmos_mirror.spice

* SUPPLY AND BIAS
.param supply = {vdd}
VDD VDD 0 {supply}
IIN VDD IN 10u
VOUT OUT 0 {supply/2}

* MIRROR
XDUT IN OUT 0 nmos_mirror

.control
op

* FIGURES
* Both sources deliver current, so their branch currents read negative.
let iout = -i(vout)
let iin = -i(vdd)
let ratio_error_pct = 100 * (iout / (4 * iin) - 1)
let vin_diode = v(in)
print ratio_error_pct
print vin_diode
.endc

.end
