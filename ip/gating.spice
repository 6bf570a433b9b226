.subckt gating VDD VSS EN VBUF VTAIL

* logic gates use minimum widths (nfet 0.5 um, pfet 1 um, L 0.15) unless a line says otherwise
* series stacks share their inner diffusion, half to each device

* enable complement
xen_p en_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_n en_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* break-before-make
* each phase is requested only once the other phase's last switch gate has been sensed off, so the
* dead time follows the real gate edges at every corner instead of a matched delay.
* hold request, nor of EN and pass_sense
xhold_p1 hold_stack EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
xhold_p2 hold_request pass_sense hold_stack VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
xhold_n1 hold_request EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold_n2 hold_request pass_sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pass request, nor of en_n and pull_down_sense
* series pfets 2 um so that the rising edge, which starts the wake-up, is not slowed by the stack
xpass_p1 pass_stack en_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xpass_p2 pass_request pull_down_sense pass_stack VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xpass_n1 pass_request en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpass_n2 pass_request pull_down_sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold drivers
xprecharge_drive_p precharge_n hold_request VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprecharge_drive_n precharge_n hold_request VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpull_down_drive_p pull_down precharge_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull_down_drive_n pull_down precharge_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pass drivers
* pass_n carries the 30 um gate, which 2 um pulls down in 0.12 ns at tt (0.2 ns at ss)
xpass_n_drive_p pass_n pass_request VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpass_n_drive_n pass_n pass_request VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpass_drive_p pass pass_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass_drive_n pass pass_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sense delays
* 0.42 um devices, with L 1 in the first inverter of each pair, keep the dead time above 0.4 ns at ff, 70 C
xpull_down_delay_p1 pull_down_late_n pull_down VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpull_down_delay_n1 pull_down_late_n pull_down VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpull_down_delay_p2 pull_down_sense pull_down_late_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpull_down_delay_n2 pull_down_sense pull_down_late_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpass_delay_p1 pass_late_n pass VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpass_delay_n1 pass_late_n pass VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpass_delay_p2 pass_sense pass_late_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpass_delay_n2 pass_sense pass_late_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* share window
* 250 squares of res_high_po (80 kohm) into 35 fF of gate, about 2 ns to the inverter's threshold
xshare_resistor pass_request share_ramp VSS sky130_fd_pr__res_high_po w=0.35 l=87.5
xshare_ramp_cap VSS share_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.42 um at L 0.5 limits the crowbar current while the slow ramp crosses the threshold
xshare_late_p share_late_n share_ramp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xshare_late_n share_late_n share_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* share_n is the nand of pass_request and share_late_n, so the share starts with the transmission gate
xshare_p1 share_n pass_request VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshare_p2 share_n share_late_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series nfets 1 um to match the pfets
xshare_n1 share_n pass_request share_stack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
xshare_n2 share_stack share_late_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
* share driver sized for the 40 um share switch
xshare_drive_p share share_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshare_drive_n share share_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* transmission gate
* gm/ID 3.3 at L 0.35 and 1.06 V of gate drive (ss, 1.62 V, 0 C), 31 uA/um, 350 ohm for 30 um
* a wider gate only adds line and gate capacitance, which slows the wake-up behind the buffer.
* four fingers of 7.5 um with the two inner diffusions on VTAIL
xpass_p VTAIL pass_n VBUF VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=13.05 pd=32.3 ps=63.5
* gm/ID 9.9 at L 0.15 and 0.75 V of gate drive (tt), 33 uA/um, and nearly off at ss
xpass_n VTAIL pass VBUF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-down, 1 um empties the line within a few ns of EN falling
xpull_down VTAIL pull_down VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge reservoir
* 1 um recharges the reservoir well within the 475 ns that EN is low
xprecharge reservoir precharge_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* share switches
* an nfet_01v8_lvt with a standard pfet_01v8 beside it, because the nfet alone stops near 0.92 V at ss,
* 1.62 V, and a pfet_01v8_lvt with no gate drive leaks about 1 uA from the reservoir at ff, 70 C.
xshare VTAIL share reservoir VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ about 1 kohm at tt, so the share ends within its 2 ns window
xshare_p VTAIL share_n reservoir VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.53 pd=31.16 ps=46.74 $ carries the end of the share at ss
* 23 um square, about 1.1 pF. It holds more charge than the line needs at once, because the load tails'
* long channels keep drawing gate charge for several ns after the share, and the buffer then only tops up.
xreservoir reservoir VSS sky130_fd_pr__cap_mim_m3_1 w=23 l=23

.ends gating
