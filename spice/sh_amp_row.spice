* Row of four S&H op-amp cores, abutted
.subckt sh_amp_row VDD VSS INP
+ INN_0 OUT_0 BUS_0 SEL_0 SEL_B_0 MODE_0 MODE_B_0 VBP_0
+ INN_1 OUT_1 BUS_1 SEL_1 SEL_B_1 MODE_1 MODE_B_1 VBP_1
+ INN_2 OUT_2 BUS_2 SEL_2 SEL_B_2 MODE_2 MODE_B_2 VBP_2
+ INN_3 OUT_3 BUS_3 SEL_3 SEL_B_3 MODE_3 MODE_B_3 VBP_3
x0 VDD VSS INP INN_0 OUT_0 BUS_0 SEL_0 SEL_B_0 MODE_0 MODE_B_0 VBP_0 sh_amp
x1 VDD VSS INP INN_1 OUT_1 BUS_1 SEL_1 SEL_B_1 MODE_1 MODE_B_1 VBP_1 sh_amp
x2 VDD VSS INP INN_2 OUT_2 BUS_2 SEL_2 SEL_B_2 MODE_2 MODE_B_2 VBP_2 sh_amp
x3 VDD VSS INP INN_3 OUT_3 BUS_3 SEL_3 SEL_B_3 MODE_3 MODE_B_3 VBP_3 sh_amp
.ends sh_amp_row
