* kit cells in the kit's port order, each cut down to a device or two
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XN0 Q Q_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP0 Q Q_N VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
.subckt sg13g2_nand2b_1 Y A_N B VDD VSS
XN0 Y B VSS VSS sg13_lv_nmos
+ w=0.5u l=0.13u
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
XP0 L_HI VSS VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
.subckt sg13g2_buf_1 X A VDD VSS
* one stage stands in for two
XN0 X A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends

* a diode-only cell and two cells with no devices
.subckt sg13g2_antennanp A VDD VSS
XD0 VSS A dantenna l=0.8u w=0.8u
XD1 A VDD dpantenna l=1u w=1u
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
.subckt sg13g2_fill_2 VDD VSS
* filler
.ends
