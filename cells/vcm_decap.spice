* vcm_decap: decoupling capacitor of VCM, nfet_01v8_lvt fingers under cap_mim_m3_1 squares
* Written by tools/decap_schematic.py from one finger at VCM = 0.6 V, not from the layout.
* XC 212 fingers of 10.5 um / 1.5 um, 3339 um2 of gate, 1 GHz with the channel's AC NQS delay
* XM 8 squares of 22.3 um, 8.06 pF by the kit formula
* corner   fF/um2 1 kHz   fF/um2 1 GHz   MOS pF 1 kHz   MOS pF 1 GHz
* tt       6.90           6.64           23.03          22.19
* ss_cold  6.82           6.48           22.77          21.63
* ff_hot   6.96           6.73           23.23          22.46
.subckt vcm_decap VCM VSS
* MOS CAPACITOR
XC_1 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_2 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_3 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_4 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_5 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_6 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_7 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_8 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_9 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_10 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_11 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_12 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_13 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_14 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_15 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_16 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_17 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_18 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_19 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_20 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_21 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_22 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_23 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_24 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_25 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_26 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_27 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_28 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_29 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_30 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_31 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_32 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_33 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_34 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_35 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_36 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_37 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_38 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_39 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_40 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_41 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_42 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_43 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_44 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_45 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_46 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_47 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_48 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_49 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_50 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_51 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_52 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_53 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_54 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_55 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_56 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_57 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_58 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_59 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_60 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_61 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_62 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_63 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_64 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_65 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_66 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_67 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_68 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_69 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_70 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_71 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_72 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_73 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_74 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_75 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_76 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_77 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_78 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_79 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_80 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_81 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_82 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_83 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_84 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_85 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_86 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_87 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_88 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_89 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_90 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_91 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_92 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_93 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_94 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_95 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_96 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_97 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_98 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_99 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_100 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_101 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_102 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_103 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_104 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_105 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_106 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_107 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_108 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_109 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_110 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_111 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_112 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_113 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_114 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_115 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_116 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_117 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_118 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_119 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_120 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_121 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_122 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_123 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_124 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_125 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_126 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_127 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_128 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_129 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_130 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_131 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_132 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_133 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_134 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_135 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_136 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_137 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_138 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_139 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_140 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_141 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_142 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_143 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_144 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_145 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_146 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_147 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_148 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_149 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_150 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_151 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_152 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_153 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_154 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_155 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_156 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_157 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_158 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_159 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_160 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_161 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_162 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_163 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_164 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_165 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_166 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_167 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_168 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_169 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_170 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_171 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_172 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_173 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_174 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_175 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_176 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_177 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_178 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_179 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_180 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_181 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_182 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_183 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_184 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_185 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_186 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_187 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_188 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_189 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_190 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_191 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_192 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_193 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_194 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_195 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_196 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_197 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_198 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_199 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_200 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_201 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_202 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_203 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_204 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_205 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_206 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_207 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_208 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_209 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_210 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_211 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
XC_212 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=1.5
* MIM CAPACITOR
XM_1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XM_2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XM_3 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XM_4 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XM_5 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XM_6 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XM_7 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XM_8 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
.ends vcm_decap
