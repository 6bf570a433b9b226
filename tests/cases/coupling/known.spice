* two cells, so that only the named one is read
.subckt other VDD VSS VHOLD sample
C0 VHOLD sample 9f
.ends other
.subckt hold VDD VSS STR VREP VBUF VHOLD
X0 VHOLD sample VHOLD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Cw1 VHOLD sample 2e-17
Cw2 sample VHOLD 0.05f
Cw3 VREP VHOLD 70a
Cw4 VHOLD VSS 185f
Cw5 loop_bar STR 3f
.ends hold
