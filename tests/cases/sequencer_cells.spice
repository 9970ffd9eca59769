* port lines of four kit cells, as the kit orders them
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_nand2b_1 Y A_N B VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
