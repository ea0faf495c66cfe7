sar10_core kickback: disturbance of the top plate and of the VCM port over one comparison, VCM through 1 kOhm onto the core's decoupling

* SUPPLIES
.param supply = {vdd}
VDD VDD 0 {supply}
VDDB VDDB 0 {supply}
VREF VREF 0 {supply}
VSS VSS 0 0
VIN VIN 0 {supply / 2}

* VCM REFERENCE
* The same 1 kOhm source as the comparator bench, now into the core's VCM port and its decoupling capacitor
VCMS VCMS 0 0.6
RVCM VCMS VCM 1k

* TIMING
* One sampling phase of the SAR logic at its 12.5 ns cycle, then comparisons from the fourth cycle
* after TRACK rises. Every ADD control is low and every SUB control high throughout, the first pattern,
* so that no bottom plate is switched and only the comparator moves the top plate and VCM.
VSA SAMPLE 0 pwl(0 0 3.75n 0 3.8n {supply} 41.25n {supply} 41.3n 0)
VTR TRACK 0 pwl(0 0 10n 0 10.05n {supply} 47.5n {supply} 47.55n 0)
VCK CLKC 0 pulse(0 {supply} 60n 50p 50p 6.2n 12.5n)

* CORE
XCORE VIN VCM VREF TRACK SAMPLE CLKC
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ OUTP OUTN VDD VDDB VSS sar10_core
COP OUTP 0 5f
CON OUTN 0 5f

* The operating point leaves the floating top plate near VSS, and sharing that with the decoupling
* capacitor would pull VCM down by 200 mV. The top plate starts at VCM instead, as a conversion ends.
.ic v(xcore.top)=0.6

* Sampling leaves VCM about 19 mV low, because the top-plate switch and its bootstrap draw charge from it,
* and VCM recovers through 1 kOhm on about 32 pF (33 ns). That recovery would move VCM by 2.3 mV during the
* third comparison, so the twentieth is measured, from just before CLKC rises at 297.5 ns to just before
* the next rise, when the recovery over one cycle is under 5 uV.
.tran 10p 310n 0 100p
.meas tran top_rest find v(xcore.top) at=297.45n
.meas tran top_high max v(xcore.top) from=297.45n to=309.95n
.meas tran top_low min v(xcore.top) from=297.45n to=309.95n
.meas tran top_after find v(xcore.top) at=309.95n
.meas tran vcm_rest find v(vcm) at=297.45n
.meas tran vcm_high max v(vcm) from=297.45n to=309.95n
.meas tran vcm_low min v(vcm) from=297.45n to=309.95n
.meas tran vcm_after find v(vcm) at=309.95n

* FIGURES
.meas tran kick_inp_uv param='1e6 * max(top_high - top_rest, top_rest - top_low)'
.meas tran kick_vcm_uv param='1e6 * max(vcm_high - vcm_rest, vcm_rest - vcm_low)'
.meas tran kick_uv param='max(kick_inp_uv, kick_vcm_uv)'
.meas tran residual_uv param='1e6 * ((top_after - vcm_after) - (top_rest - vcm_rest))'

.control
set num_threads=1
.endc

.end
