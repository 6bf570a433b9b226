.subckt buffer VDD VSS BUF_EN VHOLD VBN VBUF
xamplifier VDD VSS BUF_EN VHOLD VBUF VBN VBUF buffer_amplifier
.ends buffer

* the follower's feedback gate has its own port here, so that a testbench can break the loop
.subckt buffer_amplifier VDD VSS BUF_EN PLUS MINUS VBN OUT

* input pair
xm1 mirror PLUS common VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ gm/ID 20 at L 0.5, 0.9 uA/um for 25 uA, 14 um^2 of gate on the held node
xm2 OUT MINUS common VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ as xm1

* mirror load
xm3 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ gm/ID 8 at L 1, 1.4 uA/um, gm/gds 65 for supply rejection
xm4 OUT mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ as xm3

* tail and enable
xm5 common VBN source VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ten bias diodes, gm/ID 12.9 at L 1, 2.5 uA/um
xm6 source BUF_EN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ten bias diode switches

.ends buffer_amplifier
