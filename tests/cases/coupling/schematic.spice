.subckt hold VDD VSS STR VREP VBUF VHOLD
X0 VHOLD sample VHOLD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xtail_cap1 VHOLD VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends hold
