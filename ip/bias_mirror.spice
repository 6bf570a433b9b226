.subckt bias_mirror VDD VSS EN_BIAS TEST VBP VREP VCASC_IN VBN_IN ITEST

* local inverters
XENABLE_P DISABLE EN_BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XENABLE_N DISABLE EN_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XTEST_P TEST_B TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XTEST_N TEST_B TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

* cascode gate
* a quarter-size diode over four copies of the reference's cascode drop, at a quarter of its current,
* repeats the reference's mirror drain voltage
XCASCODE_DIODE CASCODE_TOP CASCODE_TOP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ a quarter of a mirror device, gm/ID 11
XCASCODE_DROP1 CASCODE_TOP CASCODE_1 VSS sky130_fd_pr__res_high_po w=0.69 l=68 $ each the reference's cascode drop
XCASCODE_DROP2 CASCODE_1 CASCODE_2 VSS sky130_fd_pr__res_high_po w=0.69 l=68 $ each the reference's cascode drop
XCASCODE_DROP3 CASCODE_2 CASCODE_3 VSS sky130_fd_pr__res_high_po w=0.69 l=68 $ each the reference's cascode drop
XCASCODE_DROP4 CASCODE_3 CASCODE_GATE VSS sky130_fd_pr__res_high_po w=0.69 l=68 $ each the reference's cascode drop
XSINK_SHIELD CASCODE_GATE SINK_GATE SINK_DRAIN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 19, holds the sink drain near 0.2 V whatever the supply
XSINK SINK_DRAIN SINK_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the sink diode, 2.4 uA
XSINK_FEED SINK_GATE VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ L 8 for a supply-independent 1.2 uA, gm/ID 11
XSINK_DIODE SINK_GATE SINK_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 9.5 at L 4

* replica current
XREPLICA_MIRROR REPLICA_MAIN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ copy of the reference mirror, 10 uA
XREPLICA_CASCODE VREP CASCODE_GATE REPLICA_MAIN VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 12, same squares as the reference cascode

* test current
XTEST_MIRROR TEST_MAIN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ copy of the reference mirror, 10 uA
XTEST_CASCODE TEST_OUT CASCODE_GATE TEST_MAIN VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as the replica cascode
XTEST_SWITCH ITEST TEST_B TEST_OUT VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 65 mV on, L 1 keeps the off leakage to nA at ff 70 C

* buffer tail bias
XBIAS_FEED VBN_IN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18.6 l=2 ad=5.394 as=5.394 pd=37.78 ps=37.78 $ 5 uA at its 1.1 V of drain-source, gm/ID 11
XBIAS_DIODE VBN_IN VBN_IN BIAS_SOURCE VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the buffer tail over ten, gm/ID 12
XBIAS_SWITCH BIAS_SOURCE EN_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the buffer enable switch over ten

* cascode line for the tails
XLINE_FEED VCASC_IN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=19.5 l=4 ad=5.655 as=5.655 pd=39.58 ps=39.58 $ 2.5 uA, L 4 for a steadier line
XLINE_CASCODE VCASC_IN VCASC_IN LINE_STACK VSS sky130_fd_pr__nfet_01v8_lvt w=1.05 l=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ unit cascode over four, gm/ID 13
XLINE_TAIL1 LINE_STACK VCASC_IN LINE_1 VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0.3045 as=0 pd=2.68 ps=0 $ unit tail segment over four, fifteen in series put the tail's drain 0.15 to 0.2 V above its edge
XLINE_TAIL2 LINE_1 VCASC_IN LINE_2 VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0 as=0 pd=0 ps=0 $ as the first segment
XLINE_TAIL3 LINE_2 VCASC_IN LINE_3 VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0 as=0 pd=0 ps=0 $ as the first segment
XLINE_TAIL4 LINE_3 VCASC_IN LINE_4 VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0 as=0 pd=0 ps=0 $ as the first segment
XLINE_TAIL5 LINE_4 VCASC_IN LINE_5 VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0 as=0 pd=0 ps=0 $ as the first segment
XLINE_TAIL6 LINE_5 VCASC_IN LINE_6 VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0 as=0 pd=0 ps=0 $ as the first segment
XLINE_TAIL7 LINE_6 VCASC_IN LINE_7 VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0 as=0 pd=0 ps=0 $ as the first segment
XLINE_TAIL8 LINE_7 VCASC_IN LINE_8 VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0 as=0 pd=0 ps=0 $ as the first segment
XLINE_TAIL9 LINE_8 VCASC_IN LINE_9 VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0 as=0 pd=0 ps=0 $ as the first segment
XLINE_TAIL10 LINE_9 VCASC_IN LINE_10 VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0 as=0 pd=0 ps=0 $ as the first segment
XLINE_TAIL11 LINE_10 VCASC_IN LINE_11 VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0 as=0 pd=0 ps=0 $ as the first segment
XLINE_TAIL12 LINE_11 VCASC_IN LINE_12 VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0 as=0 pd=0 ps=0 $ as the first segment
XLINE_TAIL13 LINE_12 VCASC_IN LINE_13 VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0 as=0 pd=0 ps=0 $ as the first segment
XLINE_TAIL14 LINE_13 VCASC_IN LINE_14 VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0 as=0 pd=0 ps=0 $ as the first segment
XLINE_TAIL15 LINE_14 VCASC_IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=1.25 ad=0 as=0.3045 pd=0 ps=2.68 $ as the first segment

* off state
XOFF_CASCODE CASCODE_GATE EN_BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XOFF_SINK SINK_GATE DISABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XOFF_BIAS VBN_IN DISABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XOFF_LINE VCASC_IN DISABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch

.ends bias_mirror
