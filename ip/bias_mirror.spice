.subckt bias_mirror VDD VSS EN_BIAS TEST VBP VREP VCASC_IN VBN_IN ITEST

* local inverters
xenable_p disable EN_BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xenable_n disable EN_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xtest_p test_b TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xtest_n test_b TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

* cascode gate
* a quarter-size diode over four copies of the reference's cascode drop, at a quarter of its current,
* repeats the reference's mirror drain voltage
xcascode_diode cascode_top cascode_top VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ a quarter of the mirror devices' W/L at their current density, gm/ID 11, L 2 keeps the cascode line quick at start-up
xcascode_drop1 cascode_top cascode_1 VSS sky130_fd_pr__res_high_po w=0.69 l=68 $ each the reference's cascode drop
xcascode_drop2 cascode_1 cascode_2 VSS sky130_fd_pr__res_high_po w=0.69 l=68 $ each the reference's cascode drop
xcascode_drop3 cascode_2 cascode_3 VSS sky130_fd_pr__res_high_po w=0.69 l=68 $ each the reference's cascode drop
xcascode_drop4 cascode_3 cascode_gate VSS sky130_fd_pr__res_high_po w=0.69 l=68 $ each the reference's cascode drop
xsink_shield cascode_gate sink_gate sink_drain VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 19, holds the sink drain near 0.2 V whatever the supply
xsink sink_drain sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the sink diode, 2.4 uA
xsink_feed sink_gate VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ L 8 for a supply-independent 1.2 uA, gm/ID 11
xsink_diode sink_gate sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 9.5 at L 4

* replica current
xreplica_mirror replica_main VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ copy of the reference mirror, 10 uA
xreplica_cascode VREP cascode_gate replica_main VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 12, same squares as the reference cascode

* test current
xtest_mirror test_main VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ copy of the reference mirror, 10 uA
xtest_cascode test_out cascode_gate test_main VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as the replica cascode
xtest_switch ITEST test_b test_out VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 65 mV on, L 1 keeps the off leakage to nA at ff 70 C

* buffer tail bias
xbias_feed VBN_IN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18.6 l=2 ad=5.394 as=5.394 pd=37.78 ps=37.78 $ 5 uA at its 1.1 V of drain-source, gm/ID 11
xbias_diode VBN_IN VBN_IN bias_source VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the buffer tail over ten, gm/ID 12
xbias_switch bias_source EN_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the buffer enable switch over ten

* cascode line for the tails
xline_feed VCASC_IN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=19.5 l=4 ad=5.655 as=5.655 pd=39.58 ps=39.58 $ 2.5 uA, L 4 for a steadier line
xline_cascode VCASC_IN VCASC_IN line_stack VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ unit cascode over four, gm/ID 13
xline_tail1 line_stack VCASC_IN line_1 VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0.3045 as=0 pd=2.68 ps=0 $ unit tail segment over four, fifteen in series put the tail's drain 0.15 to 0.2 V above its edge
xline_tail2 line_1 VCASC_IN line_2 VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0 as=0 pd=0 ps=0 $ as the first segment
xline_tail3 line_2 VCASC_IN line_3 VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0 as=0 pd=0 ps=0 $ as the first segment
xline_tail4 line_3 VCASC_IN line_4 VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0 as=0 pd=0 ps=0 $ as the first segment
xline_tail5 line_4 VCASC_IN line_5 VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0 as=0 pd=0 ps=0 $ as the first segment
xline_tail6 line_5 VCASC_IN line_6 VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0 as=0 pd=0 ps=0 $ as the first segment
xline_tail7 line_6 VCASC_IN line_7 VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0 as=0 pd=0 ps=0 $ as the first segment
xline_tail8 line_7 VCASC_IN line_8 VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0 as=0 pd=0 ps=0 $ as the first segment
xline_tail9 line_8 VCASC_IN line_9 VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0 as=0 pd=0 ps=0 $ as the first segment
xline_tail10 line_9 VCASC_IN line_10 VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0 as=0 pd=0 ps=0 $ as the first segment
xline_tail11 line_10 VCASC_IN line_11 VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0 as=0 pd=0 ps=0 $ as the first segment
xline_tail12 line_11 VCASC_IN line_12 VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0 as=0 pd=0 ps=0 $ as the first segment
xline_tail13 line_12 VCASC_IN line_13 VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0 as=0 pd=0 ps=0 $ as the first segment
xline_tail14 line_13 VCASC_IN line_14 VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0 as=0 pd=0 ps=0 $ as the first segment
xline_tail15 line_14 VCASC_IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0 as=0.3045 pd=0 ps=2.68 $ as the first segment

* off state
xoff_cascode cascode_gate EN_BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xoff_sink sink_gate disable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xoff_bias VBN_IN disable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xoff_line VCASC_IN disable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch

.ends bias_mirror
