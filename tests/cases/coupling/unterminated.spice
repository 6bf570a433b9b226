.subckt hold VDD VSS STR VREP VBUF VHOLD
Cw1 VHOLD sample 2e-17
