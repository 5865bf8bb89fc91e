* Row of four CTIA op-amp cores, abutted
.subckt ctia_amp_row VDD VSS INP VCLAMP_LO VCLAMP_HI
+ INN_0 OUT_0 VBP_0
+ INN_1 OUT_1 VBP_1
+ INN_2 OUT_2 VBP_2
+ INN_3 OUT_3 VBP_3
x0 VDD VSS INP INN_0 OUT_0 VBP_0 VCLAMP_LO VCLAMP_HI ctia_amp
x1 VDD VSS INP INN_1 OUT_1 VBP_1 VCLAMP_LO VCLAMP_HI ctia_amp
x2 VDD VSS INP INN_2 OUT_2 VBP_2 VCLAMP_LO VCLAMP_HI ctia_amp
x3 VDD VSS INP INN_3 OUT_3 VBP_3 VCLAMP_LO VCLAMP_HI ctia_amp
.ends ctia_amp_row
