* sar10_switches: three-way bottom-plate switch of every group, break-before-make drivers
* Written by tools/switches_schematic.py from the jump vector, not from the layout.
* group  units  input     vref      vss       drive_p   drive_n   (finger width x count)
* A2       142  4.97x10   4.735x9   4.735x6   4.26x1    2.84x1  
* A3       172  4.63x13   4.69x11   4.915x7   2.58x2    3.44x1  
* A4        79  4.61x6    4.74x5    3.95x4    2.37x1    1.58x1  
* A5        57  4.99x4    4.275x4   3.8x3     1.71x1    1.14x1  
* A6        30  3.5x3     4.5x2     3x2       1x1       0.6x1   
* A7        16  2.8x2     4.8x1     3.2x1     1x1       0.5x1   
* A8         8  2.8x1     2.4x1     1.6x1     1x1       0.5x1   
* A9         4  1.4x1     1.2x1     0.8x1     1x1       0.5x1   
* A10        2  0.7x1     0.6x1     0.42x1    1x1       0.5x1   
* A11        1  0.42x1    0.42x1    0.42x1    1x1       0.5x1   
* S2       142  4.97x10   4.735x9   4.735x6   4.26x1    2.84x1  
* S3       172  4.63x13   4.69x11   4.915x7   2.58x2    3.44x1  
* S4        79  4.61x6    4.74x5    3.95x4    2.37x1    1.58x1  
* S5        57  4.99x4    4.275x4   3.8x3     1.71x1    1.14x1  
* S6        30  3.5x3     4.5x2     3x2       1x1       0.6x1   
* S7        16  2.8x2     4.8x1     3.2x1     1x1       0.5x1   
* S8         8  2.8x1     2.4x1     1.6x1     1x1       0.5x1   
* S9         4  1.4x1     1.2x1     0.8x1     1x1       0.5x1   
* S10        2  0.7x1     0.6x1     0.42x1    1x1       0.5x1   
* S11        1  0.42x1    0.42x1    0.42x1    1x1       0.5x1   
* AU         1  0.42x1    0.42x1    0.42x1    1x1       0.5x1   
* SU         1  0.42x1    0.42x1    0.42x1    1x1       0.5x1   
.subckt sar10_switches A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 AU SU ADD2 ADD3 ADD4 ADD5 ADD6 ADD7 ADD8 ADD9 ADD10 ADD11 SUB2 SUB3 SUB4 SUB5 SUB6 SUB7 SUB8 SUB9 SUB10 SUB11 TRACK TRACKD VIN BOOT VREF VDD VSS
* HOLD: high once TRACK has been low for the delay of the chain
XD1P TD1 TRACK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XD1N TD1 TRACK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XD2P TD2 TD1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XD2N TD2 TD1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XD3P TD3 TD2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XD3N TD3 TD2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XD4P TD TD3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XD4N TD TD3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XHPA XH_M TRACK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XHPB HOLD0 TD XH_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XHNA HOLD0 TRACK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XHNB HOLD0 TD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XHBP HOLDB HOLD0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XHBN HOLDB HOLD0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
XHAP HOLDX HOLD0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35
XHAN HOLDX HOLD0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35
XHCP HOLD HOLDX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XHCN HOLD HOLDX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
* TRACKD: TRACK for the input bootstrap, raised only once every pattern device has let go
XQ1P HOLDB1 HOLDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XQ1N HOLDB1 HOLDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XQ2P HOLDB2 HOLDB1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XQ2N HOLDB2 HOLDB1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XQ3P HOLDB3 HOLDB2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XQ3N HOLDB3 HOLDB2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XQ4P HOLDBD HOLDB3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XQ4N HOLDBD HOLDB3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35
XTPA TRACKDB TRACK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XTPB TRACKDB HOLDBD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XTNA TRACKDB TRACK XT_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XTNB XT_M HOLDBD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XTDP TRACKD TRACKDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XTDN TRACKD TRACKDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
* GROUP A2
XIA2_1 A2 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.97 l=0.35
XIA2_2 A2 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.97 l=0.35
XIA2_3 A2 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.97 l=0.35
XIA2_4 A2 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.97 l=0.35
XIA2_5 A2 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.97 l=0.35
XIA2_6 A2 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.97 l=0.35
XIA2_7 A2 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.97 l=0.35
XIA2_8 A2 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.97 l=0.35
XIA2_9 A2 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.97 l=0.35
XIA2_10 A2 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.97 l=0.35
XRA2_1 A2 GPA2 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.735 l=0.35
XRA2_2 A2 GPA2 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.735 l=0.35
XRA2_3 A2 GPA2 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.735 l=0.35
XRA2_4 A2 GPA2 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.735 l=0.35
XRA2_5 A2 GPA2 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.735 l=0.35
XRA2_6 A2 GPA2 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.735 l=0.35
XRA2_7 A2 GPA2 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.735 l=0.35
XRA2_8 A2 GPA2 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.735 l=0.35
XRA2_9 A2 GPA2 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.735 l=0.35
XZA2_1 A2 GNA2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.735 l=0.35
XZA2_2 A2 GNA2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.735 l=0.35
XZA2_3 A2 GNA2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.735 l=0.35
XZA2_4 A2 GNA2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.735 l=0.35
XZA2_5 A2 GNA2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.735 l=0.35
XZA2_6 A2 GNA2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.735 l=0.35
XAA2PA UPA2 HOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAA2PB UPA2 ADD2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAA2NA UPA2 HOLD XAA2_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XAA2NB XAA2_M ADD2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBA2PA XBA2_M HOLDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBA2PB DNA2 ADD2 XBA2_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBA2NA DNA2 HOLDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBA2NB DNA2 ADD2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA2PA XPA2_M UPA2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPA2PB GPBA2 GNA2 XPA2_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPA2NA GPBA2 UPA2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA2NB GPBA2 GNA2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA2IP GPA2 GPBA2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.26 l=0.35
XPA2IN GPA2 GPBA2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.26 l=0.35
XNA2PA GNBA2 DNA2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNA2PB GNBA2 GPA2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNA2NA GNBA2 DNA2 XNA2_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNA2NB XNA2_M GPA2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNA2IP GNA2 GNBA2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.68 l=0.35
XNA2IN GNA2 GNBA2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.68 l=0.35
* GROUP A3
XIA3_1 A3 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.63 l=0.35
XIA3_2 A3 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.63 l=0.35
XIA3_3 A3 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.63 l=0.35
XIA3_4 A3 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.63 l=0.35
XIA3_5 A3 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.63 l=0.35
XIA3_6 A3 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.63 l=0.35
XIA3_7 A3 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.63 l=0.35
XIA3_8 A3 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.63 l=0.35
XIA3_9 A3 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.63 l=0.35
XIA3_10 A3 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.63 l=0.35
XIA3_11 A3 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.63 l=0.35
XIA3_12 A3 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.63 l=0.35
XIA3_13 A3 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.63 l=0.35
XRA3_1 A3 GPA3 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.69 l=0.35
XRA3_2 A3 GPA3 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.69 l=0.35
XRA3_3 A3 GPA3 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.69 l=0.35
XRA3_4 A3 GPA3 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.69 l=0.35
XRA3_5 A3 GPA3 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.69 l=0.35
XRA3_6 A3 GPA3 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.69 l=0.35
XRA3_7 A3 GPA3 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.69 l=0.35
XRA3_8 A3 GPA3 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.69 l=0.35
XRA3_9 A3 GPA3 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.69 l=0.35
XRA3_10 A3 GPA3 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.69 l=0.35
XRA3_11 A3 GPA3 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.69 l=0.35
XZA3_1 A3 GNA3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.915 l=0.35
XZA3_2 A3 GNA3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.915 l=0.35
XZA3_3 A3 GNA3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.915 l=0.35
XZA3_4 A3 GNA3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.915 l=0.35
XZA3_5 A3 GNA3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.915 l=0.35
XZA3_6 A3 GNA3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.915 l=0.35
XZA3_7 A3 GNA3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.915 l=0.35
XAA3PA UPA3 HOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAA3PB UPA3 ADD3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAA3NA UPA3 HOLD XAA3_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XAA3NB XAA3_M ADD3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBA3PA XBA3_M HOLDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBA3PB DNA3 ADD3 XBA3_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBA3NA DNA3 HOLDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBA3NB DNA3 ADD3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA3PA XPA3_M UPA3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPA3PB GPBA3 GNA3 XPA3_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPA3NA GPBA3 UPA3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA3NB GPBA3 GNA3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA3IP_1 GPA3 GPBA3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.58 l=0.35
XPA3IP_2 GPA3 GPBA3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.58 l=0.35
XPA3IN_1 GPA3 GPBA3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.58 l=0.35
XPA3IN_2 GPA3 GPBA3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.58 l=0.35
XNA3PA GNBA3 DNA3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNA3PB GNBA3 GPA3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNA3NA GNBA3 DNA3 XNA3_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNA3NB XNA3_M GPA3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNA3IP GNA3 GNBA3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.88 l=0.35
XNA3IN GNA3 GNBA3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.88 l=0.35
* GROUP A4
XIA4_1 A4 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.61 l=0.35
XIA4_2 A4 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.61 l=0.35
XIA4_3 A4 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.61 l=0.35
XIA4_4 A4 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.61 l=0.35
XIA4_5 A4 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.61 l=0.35
XIA4_6 A4 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.61 l=0.35
XRA4_1 A4 GPA4 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.74 l=0.35
XRA4_2 A4 GPA4 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.74 l=0.35
XRA4_3 A4 GPA4 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.74 l=0.35
XRA4_4 A4 GPA4 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.74 l=0.35
XRA4_5 A4 GPA4 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.74 l=0.35
XZA4_1 A4 GNA4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.95 l=0.35
XZA4_2 A4 GNA4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.95 l=0.35
XZA4_3 A4 GNA4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.95 l=0.35
XZA4_4 A4 GNA4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.95 l=0.35
XAA4PA UPA4 HOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAA4PB UPA4 ADD4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAA4NA UPA4 HOLD XAA4_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XAA4NB XAA4_M ADD4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBA4PA XBA4_M HOLDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBA4PB DNA4 ADD4 XBA4_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBA4NA DNA4 HOLDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBA4NB DNA4 ADD4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA4PA XPA4_M UPA4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPA4PB GPBA4 GNA4 XPA4_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPA4NA GPBA4 UPA4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA4NB GPBA4 GNA4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA4IP GPA4 GPBA4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.37 l=0.35
XPA4IN GPA4 GPBA4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.37 l=0.35
XNA4PA GNBA4 DNA4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNA4PB GNBA4 GPA4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNA4NA GNBA4 DNA4 XNA4_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNA4NB XNA4_M GPA4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNA4IP GNA4 GNBA4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.16 l=0.35
XNA4IN GNA4 GNBA4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.16 l=0.35
* GROUP A5
XIA5_1 A5 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.99 l=0.35
XIA5_2 A5 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.99 l=0.35
XIA5_3 A5 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.99 l=0.35
XIA5_4 A5 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.99 l=0.35
XRA5_1 A5 GPA5 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.275 l=0.35
XRA5_2 A5 GPA5 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.275 l=0.35
XRA5_3 A5 GPA5 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.275 l=0.35
XRA5_4 A5 GPA5 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.275 l=0.35
XZA5_1 A5 GNA5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.35
XZA5_2 A5 GNA5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.35
XZA5_3 A5 GNA5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.35
XAA5PA UPA5 HOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAA5PB UPA5 ADD5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAA5NA UPA5 HOLD XAA5_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XAA5NB XAA5_M ADD5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBA5PA XBA5_M HOLDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBA5PB DNA5 ADD5 XBA5_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBA5NA DNA5 HOLDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBA5NB DNA5 ADD5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA5PA XPA5_M UPA5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPA5PB GPBA5 GNA5 XPA5_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPA5NA GPBA5 UPA5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA5NB GPBA5 GNA5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA5IP GPA5 GPBA5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.71 l=0.35
XPA5IN GPA5 GPBA5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.71 l=0.35
XNA5PA GNBA5 DNA5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNA5PB GNBA5 GPA5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNA5NA GNBA5 DNA5 XNA5_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNA5NB XNA5_M GPA5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNA5IP GNA5 GNBA5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.28 l=0.35
XNA5IN GNA5 GNBA5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.28 l=0.35
* GROUP A6
XIA6_1 A6 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.35
XIA6_2 A6 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.35
XIA6_3 A6 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.35
XRA6_1 A6 GPA6 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35
XRA6_2 A6 GPA6 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35
XZA6_1 A6 GNA6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35
XZA6_2 A6 GNA6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35
XAA6PA UPA6 HOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAA6PB UPA6 ADD6 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAA6NA UPA6 HOLD XAA6_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XAA6NB XAA6_M ADD6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBA6PA XBA6_M HOLDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBA6PB DNA6 ADD6 XBA6_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBA6NA DNA6 HOLDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBA6NB DNA6 ADD6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA6PA XPA6_M UPA6 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPA6PB GPBA6 GNA6 XPA6_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPA6NA GPBA6 UPA6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA6NB GPBA6 GNA6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA6IP GPA6 GPBA6 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XPA6IN GPA6 GPBA6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNA6PA GNBA6 DNA6 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNA6PB GNBA6 GPA6 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNA6NA GNBA6 DNA6 XNA6_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNA6NB XNA6_M GPA6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNA6IP GNA6 GNBA6 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35
XNA6IN GNA6 GNBA6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.35
* GROUP A7
XIA7_1 A7 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.35
XIA7_2 A7 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.35
XRA7 A7 GPA7 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35
XZA7 A7 GNA7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.35
XAA7PA UPA7 HOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAA7PB UPA7 ADD7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAA7NA UPA7 HOLD XAA7_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XAA7NB XAA7_M ADD7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBA7PA XBA7_M HOLDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBA7PB DNA7 ADD7 XBA7_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBA7NA DNA7 HOLDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBA7NB DNA7 ADD7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA7PA XPA7_M UPA7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPA7PB GPBA7 GNA7 XPA7_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPA7NA GPBA7 UPA7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA7NB GPBA7 GNA7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA7IP GPA7 GPBA7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XPA7IN GPA7 GPBA7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNA7PA GNBA7 DNA7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNA7PB GNBA7 GPA7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNA7NA GNBA7 DNA7 XNA7_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNA7NB XNA7_M GPA7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNA7IP GNA7 GNBA7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNA7IN GNA7 GNBA7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
* GROUP A8
XIA8 A8 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.35
XRA8 A8 GPA8 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35
XZA8 A8 GNA8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.35
XAA8PA UPA8 HOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAA8PB UPA8 ADD8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAA8NA UPA8 HOLD XAA8_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XAA8NB XAA8_M ADD8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBA8PA XBA8_M HOLDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBA8PB DNA8 ADD8 XBA8_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBA8NA DNA8 HOLDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBA8NB DNA8 ADD8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA8PA XPA8_M UPA8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPA8PB GPBA8 GNA8 XPA8_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPA8NA GPBA8 UPA8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA8NB GPBA8 GNA8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA8IP GPA8 GPBA8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XPA8IN GPA8 GPBA8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNA8PA GNBA8 DNA8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNA8PB GNBA8 GPA8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNA8NA GNBA8 DNA8 XNA8_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNA8NB XNA8_M GPA8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNA8IP GNA8 GNBA8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNA8IN GNA8 GNBA8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
* GROUP A9
XIA9 A9 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35
XRA9 A9 GPA9 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35
XZA9 A9 GNA9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.35
XAA9PA UPA9 HOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAA9PB UPA9 ADD9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAA9NA UPA9 HOLD XAA9_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XAA9NB XAA9_M ADD9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBA9PA XBA9_M HOLDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBA9PB DNA9 ADD9 XBA9_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBA9NA DNA9 HOLDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBA9NB DNA9 ADD9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA9PA XPA9_M UPA9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPA9PB GPBA9 GNA9 XPA9_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPA9NA GPBA9 UPA9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA9NB GPBA9 GNA9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA9IP GPA9 GPBA9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XPA9IN GPA9 GPBA9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNA9PA GNBA9 DNA9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNA9PB GNBA9 GPA9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNA9NA GNBA9 DNA9 XNA9_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNA9NB XNA9_M GPA9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNA9IP GNA9 GNBA9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNA9IN GNA9 GNBA9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
* GROUP A10
XIA10 A10 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.35
XRA10 A10 GPA10 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35
XZA10 A10 GNA10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XAA10PA UPA10 HOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAA10PB UPA10 ADD10 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAA10NA UPA10 HOLD XAA10_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XAA10NB XAA10_M ADD10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBA10PA XBA10_M HOLDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBA10PB DNA10 ADD10 XBA10_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBA10NA DNA10 HOLDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBA10NB DNA10 ADD10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA10PA XPA10_M UPA10 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPA10PB GPBA10 GNA10 XPA10_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPA10NA GPBA10 UPA10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA10NB GPBA10 GNA10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA10IP GPA10 GPBA10 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XPA10IN GPA10 GPBA10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNA10PA GNBA10 DNA10 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNA10PB GNBA10 GPA10 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNA10NA GNBA10 DNA10 XNA10_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNA10NB XNA10_M GPA10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNA10IP GNA10 GNBA10 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNA10IN GNA10 GNBA10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
* GROUP A11
XIA11 A11 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XRA11 A11 GPA11 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XZA11 A11 GNA11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XAA11PA UPA11 HOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAA11PB UPA11 ADD11 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAA11NA UPA11 HOLD XAA11_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XAA11NB XAA11_M ADD11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBA11PA XBA11_M HOLDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBA11PB DNA11 ADD11 XBA11_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBA11NA DNA11 HOLDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBA11NB DNA11 ADD11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA11PA XPA11_M UPA11 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPA11PB GPBA11 GNA11 XPA11_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPA11NA GPBA11 UPA11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA11NB GPBA11 GNA11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPA11IP GPA11 GPBA11 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XPA11IN GPA11 GPBA11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNA11PA GNBA11 DNA11 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNA11PB GNBA11 GPA11 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNA11NA GNBA11 DNA11 XNA11_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNA11NB XNA11_M GPA11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNA11IP GNA11 GNBA11 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNA11IN GNA11 GNBA11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
* GROUP S2
XIS2_1 S2 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.97 l=0.35
XIS2_2 S2 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.97 l=0.35
XIS2_3 S2 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.97 l=0.35
XIS2_4 S2 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.97 l=0.35
XIS2_5 S2 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.97 l=0.35
XIS2_6 S2 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.97 l=0.35
XIS2_7 S2 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.97 l=0.35
XIS2_8 S2 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.97 l=0.35
XIS2_9 S2 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.97 l=0.35
XIS2_10 S2 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.97 l=0.35
XRS2_1 S2 GPS2 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.735 l=0.35
XRS2_2 S2 GPS2 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.735 l=0.35
XRS2_3 S2 GPS2 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.735 l=0.35
XRS2_4 S2 GPS2 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.735 l=0.35
XRS2_5 S2 GPS2 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.735 l=0.35
XRS2_6 S2 GPS2 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.735 l=0.35
XRS2_7 S2 GPS2 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.735 l=0.35
XRS2_8 S2 GPS2 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.735 l=0.35
XRS2_9 S2 GPS2 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.735 l=0.35
XZS2_1 S2 GNS2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.735 l=0.35
XZS2_2 S2 GNS2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.735 l=0.35
XZS2_3 S2 GNS2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.735 l=0.35
XZS2_4 S2 GNS2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.735 l=0.35
XZS2_5 S2 GNS2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.735 l=0.35
XZS2_6 S2 GNS2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.735 l=0.35
XAS2PA UPS2 HOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAS2PB UPS2 SUB2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAS2NA UPS2 HOLD XAS2_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XAS2NB XAS2_M SUB2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBS2PA XBS2_M HOLDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBS2PB DNS2 SUB2 XBS2_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBS2NA DNS2 HOLDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBS2NB DNS2 SUB2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS2PA XPS2_M UPS2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPS2PB GPBS2 GNS2 XPS2_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPS2NA GPBS2 UPS2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS2NB GPBS2 GNS2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS2IP GPS2 GPBS2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.26 l=0.35
XPS2IN GPS2 GPBS2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.26 l=0.35
XNS2PA GNBS2 DNS2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNS2PB GNBS2 GPS2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNS2NA GNBS2 DNS2 XNS2_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNS2NB XNS2_M GPS2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNS2IP GNS2 GNBS2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.68 l=0.35
XNS2IN GNS2 GNBS2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.68 l=0.35
* GROUP S3
XIS3_1 S3 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.63 l=0.35
XIS3_2 S3 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.63 l=0.35
XIS3_3 S3 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.63 l=0.35
XIS3_4 S3 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.63 l=0.35
XIS3_5 S3 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.63 l=0.35
XIS3_6 S3 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.63 l=0.35
XIS3_7 S3 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.63 l=0.35
XIS3_8 S3 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.63 l=0.35
XIS3_9 S3 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.63 l=0.35
XIS3_10 S3 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.63 l=0.35
XIS3_11 S3 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.63 l=0.35
XIS3_12 S3 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.63 l=0.35
XIS3_13 S3 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.63 l=0.35
XRS3_1 S3 GPS3 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.69 l=0.35
XRS3_2 S3 GPS3 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.69 l=0.35
XRS3_3 S3 GPS3 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.69 l=0.35
XRS3_4 S3 GPS3 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.69 l=0.35
XRS3_5 S3 GPS3 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.69 l=0.35
XRS3_6 S3 GPS3 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.69 l=0.35
XRS3_7 S3 GPS3 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.69 l=0.35
XRS3_8 S3 GPS3 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.69 l=0.35
XRS3_9 S3 GPS3 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.69 l=0.35
XRS3_10 S3 GPS3 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.69 l=0.35
XRS3_11 S3 GPS3 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.69 l=0.35
XZS3_1 S3 GNS3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.915 l=0.35
XZS3_2 S3 GNS3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.915 l=0.35
XZS3_3 S3 GNS3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.915 l=0.35
XZS3_4 S3 GNS3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.915 l=0.35
XZS3_5 S3 GNS3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.915 l=0.35
XZS3_6 S3 GNS3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.915 l=0.35
XZS3_7 S3 GNS3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.915 l=0.35
XAS3PA UPS3 HOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAS3PB UPS3 SUB3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAS3NA UPS3 HOLD XAS3_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XAS3NB XAS3_M SUB3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBS3PA XBS3_M HOLDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBS3PB DNS3 SUB3 XBS3_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBS3NA DNS3 HOLDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBS3NB DNS3 SUB3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS3PA XPS3_M UPS3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPS3PB GPBS3 GNS3 XPS3_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPS3NA GPBS3 UPS3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS3NB GPBS3 GNS3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS3IP_1 GPS3 GPBS3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.58 l=0.35
XPS3IP_2 GPS3 GPBS3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.58 l=0.35
XPS3IN_1 GPS3 GPBS3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.58 l=0.35
XPS3IN_2 GPS3 GPBS3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.58 l=0.35
XNS3PA GNBS3 DNS3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNS3PB GNBS3 GPS3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNS3NA GNBS3 DNS3 XNS3_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNS3NB XNS3_M GPS3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNS3IP GNS3 GNBS3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.88 l=0.35
XNS3IN GNS3 GNBS3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6.88 l=0.35
* GROUP S4
XIS4_1 S4 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.61 l=0.35
XIS4_2 S4 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.61 l=0.35
XIS4_3 S4 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.61 l=0.35
XIS4_4 S4 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.61 l=0.35
XIS4_5 S4 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.61 l=0.35
XIS4_6 S4 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.61 l=0.35
XRS4_1 S4 GPS4 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.74 l=0.35
XRS4_2 S4 GPS4 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.74 l=0.35
XRS4_3 S4 GPS4 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.74 l=0.35
XRS4_4 S4 GPS4 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.74 l=0.35
XRS4_5 S4 GPS4 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.74 l=0.35
XZS4_1 S4 GNS4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.95 l=0.35
XZS4_2 S4 GNS4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.95 l=0.35
XZS4_3 S4 GNS4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.95 l=0.35
XZS4_4 S4 GNS4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.95 l=0.35
XAS4PA UPS4 HOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAS4PB UPS4 SUB4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAS4NA UPS4 HOLD XAS4_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XAS4NB XAS4_M SUB4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBS4PA XBS4_M HOLDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBS4PB DNS4 SUB4 XBS4_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBS4NA DNS4 HOLDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBS4NB DNS4 SUB4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS4PA XPS4_M UPS4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPS4PB GPBS4 GNS4 XPS4_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPS4NA GPBS4 UPS4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS4NB GPBS4 GNS4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS4IP GPS4 GPBS4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.37 l=0.35
XPS4IN GPS4 GPBS4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.37 l=0.35
XNS4PA GNBS4 DNS4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNS4PB GNBS4 GPS4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNS4NA GNBS4 DNS4 XNS4_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNS4NB XNS4_M GPS4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNS4IP GNS4 GNBS4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.16 l=0.35
XNS4IN GNS4 GNBS4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.16 l=0.35
* GROUP S5
XIS5_1 S5 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.99 l=0.35
XIS5_2 S5 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.99 l=0.35
XIS5_3 S5 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.99 l=0.35
XIS5_4 S5 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=4.99 l=0.35
XRS5_1 S5 GPS5 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.275 l=0.35
XRS5_2 S5 GPS5 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.275 l=0.35
XRS5_3 S5 GPS5 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.275 l=0.35
XRS5_4 S5 GPS5 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.275 l=0.35
XZS5_1 S5 GNS5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.35
XZS5_2 S5 GNS5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.35
XZS5_3 S5 GNS5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.35
XAS5PA UPS5 HOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAS5PB UPS5 SUB5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAS5NA UPS5 HOLD XAS5_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XAS5NB XAS5_M SUB5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBS5PA XBS5_M HOLDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBS5PB DNS5 SUB5 XBS5_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBS5NA DNS5 HOLDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBS5NB DNS5 SUB5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS5PA XPS5_M UPS5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPS5PB GPBS5 GNS5 XPS5_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPS5NA GPBS5 UPS5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS5NB GPBS5 GNS5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS5IP GPS5 GPBS5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.71 l=0.35
XPS5IN GPS5 GPBS5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.71 l=0.35
XNS5PA GNBS5 DNS5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNS5PB GNBS5 GPS5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNS5NA GNBS5 DNS5 XNS5_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNS5NB XNS5_M GPS5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNS5IP GNS5 GNBS5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.28 l=0.35
XNS5IN GNS5 GNBS5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.28 l=0.35
* GROUP S6
XIS6_1 S6 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.35
XIS6_2 S6 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.35
XIS6_3 S6 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.35
XRS6_1 S6 GPS6 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35
XRS6_2 S6 GPS6 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35
XZS6_1 S6 GNS6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35
XZS6_2 S6 GNS6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35
XAS6PA UPS6 HOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAS6PB UPS6 SUB6 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAS6NA UPS6 HOLD XAS6_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XAS6NB XAS6_M SUB6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBS6PA XBS6_M HOLDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBS6PB DNS6 SUB6 XBS6_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBS6NA DNS6 HOLDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBS6NB DNS6 SUB6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS6PA XPS6_M UPS6 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPS6PB GPBS6 GNS6 XPS6_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPS6NA GPBS6 UPS6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS6NB GPBS6 GNS6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS6IP GPS6 GPBS6 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XPS6IN GPS6 GPBS6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNS6PA GNBS6 DNS6 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNS6PB GNBS6 GPS6 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNS6NA GNBS6 DNS6 XNS6_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNS6NB XNS6_M GPS6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNS6IP GNS6 GNBS6 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35
XNS6IN GNS6 GNBS6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.35
* GROUP S7
XIS7_1 S7 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.35
XIS7_2 S7 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.35
XRS7 S7 GPS7 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35
XZS7 S7 GNS7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.35
XAS7PA UPS7 HOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAS7PB UPS7 SUB7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAS7NA UPS7 HOLD XAS7_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XAS7NB XAS7_M SUB7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBS7PA XBS7_M HOLDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBS7PB DNS7 SUB7 XBS7_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBS7NA DNS7 HOLDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBS7NB DNS7 SUB7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS7PA XPS7_M UPS7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPS7PB GPBS7 GNS7 XPS7_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPS7NA GPBS7 UPS7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS7NB GPBS7 GNS7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS7IP GPS7 GPBS7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XPS7IN GPS7 GPBS7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNS7PA GNBS7 DNS7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNS7PB GNBS7 GPS7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNS7NA GNBS7 DNS7 XNS7_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNS7NB XNS7_M GPS7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNS7IP GNS7 GNBS7 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNS7IN GNS7 GNBS7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
* GROUP S8
XIS8 S8 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.35
XRS8 S8 GPS8 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35
XZS8 S8 GNS8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.35
XAS8PA UPS8 HOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAS8PB UPS8 SUB8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAS8NA UPS8 HOLD XAS8_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XAS8NB XAS8_M SUB8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBS8PA XBS8_M HOLDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBS8PB DNS8 SUB8 XBS8_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBS8NA DNS8 HOLDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBS8NB DNS8 SUB8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS8PA XPS8_M UPS8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPS8PB GPBS8 GNS8 XPS8_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPS8NA GPBS8 UPS8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS8NB GPBS8 GNS8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS8IP GPS8 GPBS8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XPS8IN GPS8 GPBS8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNS8PA GNBS8 DNS8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNS8PB GNBS8 GPS8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNS8NA GNBS8 DNS8 XNS8_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNS8NB XNS8_M GPS8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNS8IP GNS8 GNBS8 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNS8IN GNS8 GNBS8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
* GROUP S9
XIS9 S9 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.35
XRS9 S9 GPS9 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35
XZS9 S9 GNS9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.35
XAS9PA UPS9 HOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAS9PB UPS9 SUB9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAS9NA UPS9 HOLD XAS9_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XAS9NB XAS9_M SUB9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBS9PA XBS9_M HOLDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBS9PB DNS9 SUB9 XBS9_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBS9NA DNS9 HOLDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBS9NB DNS9 SUB9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS9PA XPS9_M UPS9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPS9PB GPBS9 GNS9 XPS9_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPS9NA GPBS9 UPS9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS9NB GPBS9 GNS9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS9IP GPS9 GPBS9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XPS9IN GPS9 GPBS9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNS9PA GNBS9 DNS9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNS9PB GNBS9 GPS9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNS9NA GNBS9 DNS9 XNS9_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNS9NB XNS9_M GPS9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNS9IP GNS9 GNBS9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNS9IN GNS9 GNBS9 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
* GROUP S10
XIS10 S10 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.35
XRS10 S10 GPS10 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35
XZS10 S10 GNS10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XAS10PA UPS10 HOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAS10PB UPS10 SUB10 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAS10NA UPS10 HOLD XAS10_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XAS10NB XAS10_M SUB10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBS10PA XBS10_M HOLDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBS10PB DNS10 SUB10 XBS10_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBS10NA DNS10 HOLDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBS10NB DNS10 SUB10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS10PA XPS10_M UPS10 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPS10PB GPBS10 GNS10 XPS10_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPS10NA GPBS10 UPS10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS10NB GPBS10 GNS10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS10IP GPS10 GPBS10 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XPS10IN GPS10 GPBS10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNS10PA GNBS10 DNS10 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNS10PB GNBS10 GPS10 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNS10NA GNBS10 DNS10 XNS10_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNS10NB XNS10_M GPS10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNS10IP GNS10 GNBS10 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNS10IN GNS10 GNBS10 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
* GROUP S11
XIS11 S11 BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XRS11 S11 GPS11 VREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XZS11 S11 GNS11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XAS11PA UPS11 HOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAS11PB UPS11 SUB11 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAS11NA UPS11 HOLD XAS11_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XAS11NB XAS11_M SUB11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBS11PA XBS11_M HOLDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBS11PB DNS11 SUB11 XBS11_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBS11NA DNS11 HOLDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBS11NB DNS11 SUB11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS11PA XPS11_M UPS11 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPS11PB GPBS11 GNS11 XPS11_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPS11NA GPBS11 UPS11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS11NB GPBS11 GNS11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPS11IP GPS11 GPBS11 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XPS11IN GPS11 GPBS11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNS11PA GNBS11 DNS11 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNS11PB GNBS11 GPS11 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNS11NA GNBS11 DNS11 XNS11_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNS11NB XNS11_M GPS11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNS11IP GNS11 GNBS11 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNS11IN GNS11 GNBS11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
* GROUP AU
XIAU AU BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XRAU AU GPAU VREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XZAU AU GNAU VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XAAUPA UPAU HOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAAUPB UPAU VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XAAUNA UPAU HOLD XAAU_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XAAUNB XAAU_M VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBAUPA XBAU_M HOLDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBAUPB DNAU VSS XBAU_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBAUNA DNAU HOLDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBAUNB DNAU VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPAUPA XPAU_M UPAU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPAUPB GPBAU GNAU XPAU_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPAUNA GPBAU UPAU VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPAUNB GPBAU GNAU VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPAUIP GPAU GPBAU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XPAUIN GPAU GPBAU VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNAUPA GNBAU DNAU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNAUPB GNBAU GPAU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNAUNA GNBAU DNAU XNAU_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNAUNB XNAU_M GPAU VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNAUIP GNAU GNBAU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNAUIN GNAU GNBAU VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
* GROUP SU
XISU SU BOOT VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XRSU SU GPSU VREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XZSU SU GNSU VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
XASUPA UPSU HOLD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XASUPB UPSU VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XASUNA UPSU HOLD XASU_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XASUNB XASU_M VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBSUPA XBSU_M HOLDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBSUPB DNSU VDD XBSU_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XBSUNA DNSU HOLDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XBSUNB DNSU VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPSUPA XPSU_M UPSU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPSUPB GPBSU GNSU XPSU_M VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
XPSUNA GPBSU UPSU VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPSUNB GPBSU GNSU VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XPSUIP GPSU GPBSU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XPSUIN GPSU GPBSU VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNSUPA GNBSU DNSU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNSUPB GNBSU GPSU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNSUNA GNBSU DNSU XNSU_M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNSUNB XNSU_M GPSU VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
XNSUIP GNSU GNBSU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XNSUIN GNSU GNBSU VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends
