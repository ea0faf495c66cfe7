* sar10_core: DAC, bottom-plate switches, sampling network, comparator and VCM decoupling
* Written by tools/core_schematic.py from the instance list in alrun/cells/core_netlist.py, not from the layout.
.subckt sar10_core VIN VCM VREF TRACK SAMPLE CLKC ADD2 ADD3 ADD4 ADD5 ADD6 ADD7 ADD8 ADD9 ADD10 ADD11 SUB2 SUB3 SUB4 SUB5 SUB6 SUB7 SUB8 SUB9 SUB10 SUB11 OUTP OUTN VDD VDDB VSS
XBI VIN TRACKD BOOT VDDB VSS bootstrap
XBC VCM SAMPLE BOOTC VDDB VSS bootstrap
XTS TOP VCM BOOTC VSS top_switch
XSW A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 AU SU ADD2 ADD3 ADD4 ADD5 ADD6 ADD7 ADD8 ADD9 ADD10 ADD11 SUB2 SUB3 SUB4 SUB5 SUB6 SUB7 SUB8 SUB9 SUB10 SUB11 TRACK TRACKD VIN BOOT VREF VDD VSS sar10_switches
XDAC TOP A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 AU SU VSS sar10_dac
XCMP TOP VCM CLKC OUTP OUTN VDD VSS sar_comparator
XDEC VCM VSS vcm_decap
.ends sar10_core
