linearity bench: top-plate response of sar10_dac to each bottom-plate group
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"

* BOTTOM PLATES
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
* A DC path only. 1e15 Ohm is about 1e8 times the reactance of the array at 1 MHz.
RTOP TOP 0 1e15

XDUT TOP A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11
+ AU SU 0 sar10_dac

.control
* one thread a run; the build default is two
set num_threads=1
set numdgt = 10
foreach group a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 au su
  alter v$group acmag=1
  ac lin 1 1meg 1meg
  let response = vr(top)
  let quadrature = vi(top)
  echo "group $group"
  print response quadrature
  alter v$group acmag=0
end
.endc

.end
