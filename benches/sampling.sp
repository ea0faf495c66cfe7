input path resistance: every input switch at the gate drive its bootstrap delivers, at three inputs

* SUPPLIES
.param supply = {vdd}
VDD VDD 0 {supply}
VREF VREF 0 {supply}
VSS VSS 0 0

* INPUT AND LOAD
* 1 mA drawn from the joined bottom plates through every input switch in parallel
.param level = {supply / 2}
VIN VIN 0 {level}
ILOAD BP 0 1m
CBP BP 0 20p

* TIMING
* One hold phase charges the boost capacitor, then the network tracks for 40 ns.
VTR TRACK 0 pulse(0 {supply} 162.5n 50p 50p 40n 1u)

* SAMPLING NETWORK
XBI VIN TRACKD BOOT VDD VSS bootstrap
XSW BP BP BP BP BP BP BP BP BP BP BP BP BP BP BP BP BP BP BP BP BP BP
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ TRACK TRACKD VIN BOOT VREF VDD VSS sar10_switches

* HAND ESTIMATE
* One 5 um input finger in saturation at the delivered drive: with a square law, the on-resistance
* of a device at small drain voltage is the inverse of its saturation gm at the same overdrive.
* The input devices of cells/sar10_switches.spice are 358.7 um wide in all.
VGH GH 0 {supply}
VSH SH 0 {supply / 2}
VDH DH 0 {supply}
XHAND DH GH SH 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35

.csparam full = {vdd}

.control
set num_threads=1
let swing = full / 2 * 10^(-1 / 20)

* bottom, middle and top of the -1 dBFS range
let value = full / 2 - swing
alterparam level = $&value
reset
tran 10p 202n 0 200p
meas tran plate find v(bp) at=202n
let ron_low_ohm = (value - plate) / 1m
print ron_low_ohm
set low = $&ron_low_ohm

let value = full / 2 + swing
alterparam level = $&value
reset
tran 10p 202n 0 200p
meas tran plate find v(bp) at=202n
let ron_high_ohm = (value - plate) / 1m
print ron_high_ohm
set high = $&ron_high_ohm

let value = full / 2
alterparam level = $&value
reset
tran 10p 202n 0 200p
meas tran plate find v(bp) at=202n
meas tran gate find v(boot) at=202n
let ron_ohm = (value - plate) / 1m
print ron_ohm
set mid = $&ron_ohm

* hand estimate at mid-rail
let hand_gate = gate
alter vgh dc = $&hand_gate
op
let ron_hand_ohm = 1 / (@m.xhand.msky130_fd_pr__nfet_01v8_lvt[gm] * 358.7 / 5)
let ron_ratio = $mid / ron_hand_ohm
print ron_hand_ohm ron_ratio

* second harmonic of tracking from the change of resistance over the range, omega delta-tau / 4
let array = 1024 * 19.97e-15
let omega = 2 * pi * 31 / 64 * 5e6
let hd2_hand_dbc = 20 * log10(omega * ($high - $low) * array / 4)
print hd2_hand_dbc
.endc
.end
