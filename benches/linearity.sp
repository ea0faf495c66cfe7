linearity bench: top-plate response of the sar10 core to each bottom-plate group
.include "$SIGNOFF_HEADER"
.include "$NETLIST"

* SUPPLIES AND INPUTS
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
VREF VREF 0 {vdd}
VSS VSS 0 0
VCM VCM 0 0.6
VIN VIN 0 0.6

* CONTROLS
* All low: the top switch is open and the comparator is in reset.
VTRACK TRACK 0 0
VSAMPLE SAMPLE 0 0
VCLKC CLKC 0 0
VADD2 ADD2 0 0
VADD3 ADD3 0 0
VADD4 ADD4 0 0
VADD5 ADD5 0 0
VADD6 ADD6 0 0
VADD7 ADD7 0 0
VADD8 ADD8 0 0
VADD9 ADD9 0 0
VADD10 ADD10 0 0
VADD11 ADD11 0 0
VSUB2 SUB2 0 0
VSUB3 SUB3 0 0
VSUB4 SUB4 0 0
VSUB5 SUB5 0 0
VSUB6 SUB6 0 0
VSUB7 SUB7 0 0
VSUB8 SUB8 0 0
VSUB9 SUB9 0 0
VSUB10 SUB10 0 0
VSUB11 SUB11 0 0

* BOTTOM PLATES
* Each source overrides the bottom-plate switch of its group.
VA2 A2 0 dc 0 ac 0
VA3 A3 0 dc 0 ac 0
VA4 A4 0 dc 0 ac 0
VA5 A5 0 dc 0 ac 0
VA6 A6 0 dc 0 ac 0
VA7 A7 0 dc 0 ac 0
VA8 A8 0 dc 0 ac 0
VA9 A9 0 dc 0 ac 0
VA10 A10 0 dc 0 ac 0
VA11 A11 0 dc 0 ac 0
VS2 S2 0 dc 0 ac 0
VS3 S3 0 dc 0 ac 0
VS4 S4 0 dc 0 ac 0
VS5 S5 0 dc 0 ac 0
VS6 S6 0 dc 0 ac 0
VS7 S7 0 dc 0 ac 0
VS8 S8 0 dc 0 ac 0
VS9 S9 0 dc 0 ac 0
VS10 S10 0 dc 0 ac 0
VS11 S11 0 dc 0 ac 0
VAU AU 0 dc 0 ac 0
VSU SU 0 dc 0 ac 0

* TOP PLATE
* A DC path to mid-supply only, some 1e12 times the reactance of the array at 10 MHz.
VBIAS BIAS 0 0.6
RTOP TOP BIAS 1e15
ITOP 0 TOP dc 0 ac 1

$DUT

.control
* one thread a run; the build default is two
set num_threads=1
set numdgt = 10

* RESPONSE OF EACH GROUP
* By reciprocity the current that 1 A into the top plate drives through a group's grounded source is
* the top plate's response to 1 V on that group. One analysis serves every group, so the operating
* point of the core, which takes most of the time, is solved twice a run and not 22 times.
ac lin 1 10meg 10meg
foreach group a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 au su
  let response = real(i(v$group))
  let quadrature = imag(i(v$group))
  echo "group $group"
  print response quadrature
end

* ATTENUATION
* every group driven at once, with the top plate left floating
alter itop acmag=0
foreach group a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 au su
  alter v$group acmag=1
end
ac lin 1 10meg 10meg
let attenuation = vr(top)
print attenuation
.endc

.end
