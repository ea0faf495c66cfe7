bootstrap start and oxide: both gate lines from a discharged boost capacitor, input at each end of the range

* SUPPLIES
* Every supply ramps up from 0 V in 20 ns, so that both boost capacitors start discharged.
.param supply = {vdd}
VDD VDD 0 pwl(0 0 20n {supply})
VREF VREF 0 pwl(0 0 20n {supply})
VCM VCM 0 pwl(0 0 20n 0.6)
VSS VSS 0 0

* INPUT
* The top and the bottom of the -1 dBFS range in turn, a conversion each, changing in the hold phase
.param fs = 5e6
.param ampl = {supply / 2 * pow(10, -1 / 20)}
.param high = {supply / 2 + ampl}
.param low = {supply / 2 - ampl}
VIN VIN 0 pwl(0 {high} 300n {high} 305n {low} 500n {low} 505n {high})

* TIMING
* The logic rests in the hold phase from power-up, so the first conversion starts after one hold phase. Each
* conversion ends with its bottom plates near its input (every adder group up after a high input,
* every subtractor group down after a low one), as a finished search leaves them. In the spare
* cycle the logic restores the first pattern, and the top plate is joined to VCM half a cycle later.
.param period = {1 / fs}
.param first = 162.5n
VSA SAMPLE 0 pulse(0 {supply} {first - 6.25n} 50p 50p {37.5n - 50p} {period})
VTR TRACK 0 pulse(0 {supply} {first} 50p 50p {37.5n - 50p} {period})
VAD ADD 0 pulse(0 {supply} {first + 56.25n} 50p 50p {131.25n - 50p} {2 * period})
VSB SUB 0 pulse({supply} 0 {first + period + 56.25n} 50p 50p {131.25n - 50p} {2 * period})

* SAMPLING NETWORK
XBI VIN TRACKD BOOT VDD VSS bootstrap
XBC VCM SAMPLE BOOTC VDD VSS bootstrap
XTS TOP VCM BOOTC VSS top_switch
XSW A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 AU SU
+ ADD ADD ADD ADD ADD ADD ADD ADD ADD ADD SUB SUB SUB SUB SUB SUB SUB SUB SUB SUB
+ TRACK TRACKD VIN BOOT VREF VDD VSS sar10_switches

* ARRAY
* One capacitor a group keeps the saved vectors few; the tracking bench loads with the drawn array.
CA2 TOP A2 2.84p
CA3 TOP A3 3.44p
CA4 TOP A4 1.58p
CA5 TOP A5 1.14p
CA6 TOP A6 0.6p
CA7 TOP A7 0.32p
CA8 TOP A8 0.16p
CA9 TOP A9 80f
CA10 TOP A10 40f
CA11 TOP A11 20f
CS2 TOP S2 2.84p
CS3 TOP S3 3.44p
CS4 TOP S4 1.58p
CS5 TOP S5 1.14p
CS6 TOP S6 0.6p
CS7 TOP S7 0.32p
CS8 TOP S8 0.16p
CS9 TOP S9 80f
CS10 TOP S10 40f
CS11 TOP S11 20f
CAU TOP AU 20f
CSU TOP SU 20f
CTOP TOP 0 50f

.csparam full = {vdd}

.control
set num_threads=1
tran 5p 762.5n 0 500p
meas tran first_drive find v(boot) at=199.5n
meas tran first_input find v(vin) at=199.5n
let first_ratio = (first_drive - first_input) / full
print first_ratio
write bootstrap.raw all
.endc
.end
