.subckt hold VDD VSS STR VREP VBUF VHOLD
Cw1 VHOLD sample 2e-1.7
.ends hold
