sar_comparator kickback: disturbance of each input over one comparison, array on INP, VCM source on INN

* SUPPLY
.param supply = {vdd}
.param half = 3.125n
VDD VDD 0 {supply}
VSS VSS 0 0

* TOP PLATE
* The array holds the top plate during a comparison, its bottom plates driven by their switches.
* RTOP only gives the floating node a DC path.
CTOP INP 0 21.4p
RTOP INP VCMS 1e15

* VCM REFERENCE
* A 1 kOhm source with no decoupling capacitor, the weak case for kickback.
VREF VCMS 0 0.6
RVCM VCMS INN 1k

* CLOCK AND COMPARATOR
VCK CLKC 0 pulse(0 {supply} {half} 50p 50p {half - 50p} {2 * half})
XDUT INP INN CLKC OUTP OUTN VDD VSS sar_comparator
COP OUTP 0 5f
CON OUTN 0 5f
.ic v(inp)=0.601

* The third comparison is measured, from just before CLKC rises to just before the next rise.
.tran 3p 25n
.meas tran top_rest find v(inp) at=15.6n
.meas tran top_high max v(inp) from=15.6n to=21.85n
.meas tran top_low min v(inp) from=15.6n to=21.85n
.meas tran top_after find v(inp) at=21.85n
.meas tran vcm_rest find v(inn) at=15.6n
.meas tran vcm_high max v(inn) from=15.6n to=21.85n
.meas tran vcm_low min v(inn) from=15.6n to=21.85n
.meas tran vcm_after find v(inn) at=21.85n

* FIGURES
.meas tran kick_top_uv param='1e6 * max(top_high - top_rest, top_rest - top_low)'
.meas tran kick_vcm_uv param='1e6 * max(vcm_high - vcm_rest, vcm_rest - vcm_low)'
.meas tran kick_uv param='max(kick_top_uv, kick_vcm_uv)'
.meas tran residual_uv param='1e6 * ((top_after - vcm_after) - (top_rest - vcm_rest))'

.control
* one thread a run; the build default is two
set num_threads=1
.endc

.end
