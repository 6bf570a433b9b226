.subckt reference VDD VSS EN_BIAS TRIM0 TRIM1 TRIM2 TRIM3 VBP

* enable
xenable_p disable EN_BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xenable_n disable EN_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

* pmos mirror with self-biased cascodes
xleft_mirror left_drain VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ gm/ID 11 at L 4, lvt for the 1.62 V stack, 320 um^2 because this pair sets most of the mismatch
xleft_cascode cascode_n cascode_p left_drain VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 12, 20 squares on a quarter of the area because its gate sits behind the 33 kOhm drop and slows start-up
xright_mirror right_drain VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matches the left mirror
xright_cascode VBP cascode_p right_drain VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches the left cascode
xcascode_drop VBP cascode_p VSS sky130_fd_pr__res_high_po w=0.69 l=68 $ 33 kOhm, 0.33 V leaves 0.27 V across each mirror device

* nmos pair
xgate_drop cascode_n gate_n VSS sky130_fd_pr__res_high_po w=0.69 l=14 $ 7 kOhm, raises the wide cascode gate 70 mV for drain headroom
xdiode gate_n gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/ID 5.6 at L 4, 3.3 uA/um, strong inversion for a 1/R^2 law
xwide1 wide_drain gate_n wide_source VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one quarter of K = 4, gm/ID 11
xwide2 wide_drain gate_n wide_source VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one quarter of K = 4
xwide3 wide_drain gate_n wide_source VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one quarter of K = 4
xwide4 wide_drain gate_n wide_source VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one quarter of K = 4
xwide_cascode cascode_p cascode_n wide_drain VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 18, low threshold leaves the wide drain near 0.37 V, L 1 for less Miller capacitance across the loop

* source resistor and trim
* each segment is the sum of the smaller ones plus one step sized for the string at its carry, because
* with current going as 1/R^2 plain binary weights would leave steps above 5.5%
xfixed wide_source tap3 VSS sky130_fd_pr__res_high_po w=1.41 l=50.64 $ 12.0 kOhm, which centres the codes on the spread between ss and ff
xsegment3 tap3 tap2 VSS sky130_fd_pr__res_high_po w=2.85 l=19.16 $ 2.33 kOhm
xsegment2 tap2 tap1 VSS sky130_fd_pr__res_high_po w=2.85 l=8.86 $ 1.15 kOhm
xsegment1 tap1 tap0 VSS sky130_fd_pr__res_high_po w=2.85 l=3.76 $ 572 Ohm
xsegment0 tap0 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=1.27 $ 287 Ohm, head included
xshort3 tap3 TRIM3 tap2 VSS sky130_fd_pr__nfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.6 ps=144.6 $ 12 Ohm at ss 0 C, under a twentieth of segment 0
xshort2 tap2 TRIM2 tap1 VSS sky130_fd_pr__nfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.6 ps=144.6 $ same as short 3
xshort1 tap1 TRIM1 tap0 VSS sky130_fd_pr__nfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.6 ps=144.6 $ same as short 3
xshort0 tap0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.6 ps=144.6 $ same as short 3

* start-up
xkick_enable kick_pullup disable VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xkick_pullup kick gate_n kick_pullup VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, 10 nA once the core runs
xkick_pulldown kick gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the pull-up well below the running gate voltage
xkick_clear kick disable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xkick cascode_p kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tens of uA into the cascode line while the core is off

* off state
xoff_mirror VBP EN_BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xoff_cascode cascode_p EN_BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xoff_gate gate_n disable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch

.ends reference
