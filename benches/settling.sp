bottom-plate settling: one conversion at 5 MS/s timing, then the same with every phase ten times longer

* SUPPLIES
.param supply = {vdd}
VDD VDD 0 {supply}
VREF VREF 0 {supply}
VCM VCM 0 0.6
VSS VSS 0 0
VIN VIN 0 {supply / 2}

* TIMING
* The network rests in the hold phase for 50 ns, then tracks for three cycles. Comparison k is
* read at the CLKC rise that starts it, and the logic moves group k + 1 half a cycle after that.
* The decisions alternate from a one, so that adder groups go up at even steps and subtractor
* groups go down at odd ones. stretch = 10 gives the final value of every phase.
.param stretch = 1
.param cycle = {12.5n * stretch}
.param start = 50n
.param release = {start + 37.5n}
.param move = {release + cycle / 2}
VSA SAMPLE 0 pwl(0 0 {start - 6.25n} 0 {start - 6.2n} {supply} {start + 31.25n} {supply} {start + 31.3n} 0)
VTR TRACK 0 pwl(0 0 {start} 0 {start + 50p} {supply} {start + 37.5n} {supply} {start + 37.55n} 0)
VA2 ADD2 0 pwl(0 0 {move + 1 * cycle} 0 {move + 1 * cycle + 50p} {supply})
VS3 SUB3 0 pwl(0 {supply} {move + 2 * cycle} {supply} {move + 2 * cycle + 50p} 0)
VA4 ADD4 0 pwl(0 0 {move + 3 * cycle} 0 {move + 3 * cycle + 50p} {supply})
VS5 SUB5 0 pwl(0 {supply} {move + 4 * cycle} {supply} {move + 4 * cycle + 50p} 0)
VA6 ADD6 0 pwl(0 0 {move + 5 * cycle} 0 {move + 5 * cycle + 50p} {supply})
VS7 SUB7 0 pwl(0 {supply} {move + 6 * cycle} {supply} {move + 6 * cycle + 50p} 0)
VA8 ADD8 0 pwl(0 0 {move + 7 * cycle} 0 {move + 7 * cycle + 50p} {supply})
VS9 SUB9 0 pwl(0 {supply} {move + 8 * cycle} {supply} {move + 8 * cycle + 50p} 0)
VA10 ADD10 0 pwl(0 0 {move + 9 * cycle} 0 {move + 9 * cycle + 50p} {supply})
VS11 SUB11 0 pwl(0 {supply} {move + 10 * cycle} {supply} {move + 10 * cycle + 50p} 0)

* SAMPLING NETWORK, SWITCHES AND ARRAY
XBI VIN TRACKD BOOT VDD VSS bootstrap
XBC VCM SAMPLE BOOTC VDD VSS bootstrap
XTS TOP VCM BOOTC VSS top_switch
XSW A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 AU SU
+ ADD2 VSS ADD4 VSS ADD6 VSS ADD8 VSS ADD10 VSS VDD SUB3 VDD SUB5 VDD SUB7 VDD SUB9 VDD SUB11
+ TRACK TRACKD VIN BOOT VREF VDD VSS sar10_switches
XDAC TOP A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 AU SU VSS sar10_dac
CTOP TOP 0 50f

* HAND ESTIMATE
* The group-6 VREF pfet alone, on at full gate drive with 1 mV across it
VDS6 DS6 VREF -1m
XR6A DS6 VSS VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35
XR6B DS6 VSS VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35

.control
set num_threads=1
op
let ron6 = 1m / i(vds6)
print ron6 > settling_ron.txt
tran 5p 300n 0 100p
wrdata settling_fast.txt v(top) v(a6)
alterparam stretch = 10
reset
tran 5p 1.6u 0 1n
wrdata settling_long.txt v(top)
.endc
.end
