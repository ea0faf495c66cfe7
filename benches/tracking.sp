sampling network tracking: 64 coherent samples of the top-plate charge at 5 MS/s, -1 dBFS near Nyquist

* SUPPLIES
* The two bootstrap circuits have their own VDD source, so that their power can be read apart.
.param supply = {vdd}
VDD VDD 0 {supply}
VDDB VDDB 0 {supply}
VREF VREF 0 {supply}
VCM VCM 0 0.6
VSS VSS 0 0

* INPUT
* 31 cycles in 64 samples, after two conversions of warm-up
.param fs = 5e6
.param fin = {31 / 64 * fs}
.param ampl = {supply / 2 * pow(10, -1 / 20)}
.param warmup = 2
.param start = {warmup / fs}
VIN VIN 0 sin({supply / 2} {ampl} {fin})

* TIMING
* A conversion starts 10 ns after each multiple of 200 ns, when the input switches close, so that
* the settled top plate is read just before the next one. The top plate is joined to VCM half a
* cycle earlier and let go 31.25 ns after the start, and the input switches open 6.25 ns later,
* after which every bottom plate holds the first pattern.
.param delay = 10n
VSA SAMPLE 0 pulse(0 {supply} {delay - 6.25n} 50p 50p {37.5n - 50p} {1 / fs})
VTR TRACK 0 pulse(0 {supply} {delay} 50p 50p {37.5n - 50p} {1 / fs})

* SAMPLING NETWORK AND ARRAY
XBI VIN TRACKD BOOT VDDB VSS bootstrap
XBC VCM SAMPLE BOOTC VDDB VSS bootstrap
XTS TOP VCM BOOTC VSS top_switch
XSW A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 AU SU
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ TRACK TRACKD VIN BOOT VREF VDD VSS sar10_switches
XDAC TOP A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 AU SU VSS sar10_dac
* comparator input and its share of the top-plate wire
CTOP TOP 0 50f

.control
set num_threads=1
* A 2 ns step limit gives HD2 within 0.1 dB of a 1 ns limit on the extracted cells at tt, in
* three quarters of the CPU time. HD3 below -90 dBc moves by a few dB with the limit.
tran 5p 13.2u 0 2n
meas tran bootstrap_current avg i(vddb) from=0.4u to=13.2u
let bootstrap_uw = -1e6 * bootstrap_current * v(vdd)[0]
print bootstrap_uw
wrdata tracking.txt v(top) v(vin) v(boot) v(bootc) v(track)
.endc
.end
