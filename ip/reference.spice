.subckt reference VDD VSS EN_BIAS TRIM0 TRIM1 TRIM2 TRIM3 VBP

* enable
XENABLE_P DISABLE EN_BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XENABLE_N DISABLE EN_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

* pmos mirror with self-biased cascodes
XLEFT_MIRROR LEFT_DRAIN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/ID 11 at L 2, 0.25 uA/um, lvt for the 1.62 V stack
XLEFT_CASCODE CASCODE_N CASCODE_P LEFT_DRAIN VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/ID 12 at L 2, long to hold the left drain against the supply
XRIGHT_MIRROR RIGHT_DRAIN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches the left mirror
XRIGHT_CASCODE VBP CASCODE_P RIGHT_DRAIN VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches the left cascode
XCASCODE_DROP VBP CASCODE_P VSS sky130_fd_pr__res_high_po w=0.69 l=68 $ 33 kOhm, 0.33 V leaves 0.27 V across each mirror device

* nmos pair
XGATE_DROP CASCODE_N GATE_N VSS sky130_fd_pr__res_high_po w=0.69 l=14 $ 7 kOhm, raises the wide cascode gate 70 mV for drain headroom
XDIODE GATE_N GATE_N VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/ID 5.6 at L 4, 3.3 uA/um, strong inversion for a 1/R^2 law
XWIDE1 WIDE_DRAIN GATE_N WIDE_SOURCE VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one quarter of K = 4, gm/ID 11
XWIDE2 WIDE_DRAIN GATE_N WIDE_SOURCE VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one quarter of K = 4
XWIDE3 WIDE_DRAIN GATE_N WIDE_SOURCE VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one quarter of K = 4
XWIDE4 WIDE_DRAIN GATE_N WIDE_SOURCE VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one quarter of K = 4
XWIDE_CASCODE CASCODE_P CASCODE_N WIDE_DRAIN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 18 at L 2, low threshold leaves the wide drain near 0.37 V

* source resistor and trim
* each segment is the sum of the smaller ones plus one step sized for the string at its carry, because
* with current going as 1/R^2 plain binary weights would leave steps above 5.5%
XFIXED WIDE_SOURCE TAP3 VSS sky130_fd_pr__res_high_po w=1.41 l=50.07 $ 11.8 kOhm, 10 uA at code 8
XSEGMENT3 TAP3 TAP2 VSS sky130_fd_pr__res_high_po w=2.85 l=18.58 $ 2.26 kOhm
XSEGMENT2 TAP2 TAP1 VSS sky130_fd_pr__res_high_po w=2.85 l=8.56 $ 1.12 kOhm
XSEGMENT1 TAP1 TAP0 VSS sky130_fd_pr__res_high_po w=2.85 l=3.61 $ 555 Ohm
XSEGMENT0 TAP0 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=1.19 $ 279 Ohm, head included
XSHORT3 TAP3 TRIM3 TAP2 VSS sky130_fd_pr__nfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.6 ps=144.6 $ 12 Ohm at ss 0 C, under a twentieth of segment 0
XSHORT2 TAP2 TRIM2 TAP1 VSS sky130_fd_pr__nfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.6 ps=144.6 $ same as short 3
XSHORT1 TAP1 TRIM1 TAP0 VSS sky130_fd_pr__nfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.6 ps=144.6 $ same as short 3
XSHORT0 TAP0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.6 ps=144.6 $ same as short 3

* start-up
XKICK_ENABLE KICK_PULLUP DISABLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XKICK_PULLUP KICK GATE_N KICK_PULLUP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, 10 nA once the core runs
XKICK_PULLDOWN KICK GATE_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the pull-up well below the running gate voltage
XKICK_CLEAR KICK DISABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XKICK CASCODE_P KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tens of uA into the cascode line while the core is off

* off state
XOFF_MIRROR VBP EN_BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XOFF_CASCODE CASCODE_P EN_BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XOFF_GATE GATE_N DISABLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch

.ends reference
