.subckt pulse VDD VSS CLK RST_N D Q FLAGS_1 FLAGS_0
X_1_ CLK _0_ RST_N VSS VSS VDD VDD FLAGS_1 sky130_fd_sc_hd__dfrtp_1
X_2_ tie_high D VSS VSS VDD VDD _0_ sky130_fd_sc_hd__nand2_1
X_3_ FLAGS_1 VSS VSS VDD VDD Q sky130_fd_sc_hd__inv_2
Xtie VSS VSS VDD VDD tie_high FLAGS_0 sky130_fd_sc_hd__conb_1
.ends pulse
