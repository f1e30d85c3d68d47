* kit cells with the flop's ports in another order than its Verilog

.subckt sg13g2_nor2b_1 Y A B_N VDD VSS
.ends

.SUBCKT sg13g2_dfrbpq_1 RESET_B D
+ CLK Q VDD VSS
.ends

.subckt sg13g2_nand2_1 VSS VDD B A Y
.ends
