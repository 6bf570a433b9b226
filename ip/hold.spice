.subckt hold VDD VSS STR VREP VBUF VHOLD VCASC_IN VCASC VBN_IN VBN

* strobe input
xstr_bar_p str_bar STR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter, one load on STR
xstr_bar_n str_bar STR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xstrobe_p strobe str_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xstrobe_n strobe str_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter

* edge delay
xdelay1_p delay1 strobe VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L 4, so the four stages keep the switches open 21 to 39 ns after STR rises, until the long replica channel carries its current
xdelay1_n delay1 strobe VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
xdelay2_p delay2 delay1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as above
xdelay2_n delay2 delay1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
xdelay3_p delay3 delay2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as above
xdelay3_n delay3 delay2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
xdelay4_p delayed delay3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as above
xdelay4_n delayed delay3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above

* sample phase
* the switches close after the delay and open at once
xsample_bar_pa sample_bar strobe VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum nand
xsample_bar_pb sample_bar delayed VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum nand
xsample_bar_na sample_bar strobe sample_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0 pd=2.26 ps=0 $ doubled for the stack
xsample_bar_nb sample_stack delayed VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0 as=0.24 pd=0 ps=2.26 $ doubled for the stack
xsample_p sample sample_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xsample_n sample sample_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter

* loop phase
* the replica joins the loop at once and leaves after the delay
xloop_bar_pa loop_stack strobe VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0 pd=3.94 ps=0 $ doubled for the stack
xloop_bar_pb loop_bar delayed loop_stack VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0 as=0.49 pd=0 ps=3.94 $ doubled for the stack
xloop_bar_na loop_bar strobe VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum nor
xloop_bar_nb loop_bar delayed VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum nor
xloop_p loop loop_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xloop_n loop loop_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter

* replica tail
* eight segments of one continuous channel, so the inner nodes have no diffusion
xreplica1 tail_drain replica_gate replica1 VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=1.22 as=0 pd=8.98 ps=0 $ unit tail, 42 um^2 of gate
xreplica2 replica1 replica_gate replica2 VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0 $ unit tail
xreplica3 replica2 replica_gate replica3 VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0 $ unit tail
xreplica4 replica3 replica_gate replica4 VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0 $ unit tail
xreplica5 replica4 replica_gate replica5 VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0 $ unit tail
xreplica6 replica5 replica_gate replica6 VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0 $ unit tail
xreplica7 replica6 replica_gate replica7 VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0 $ unit tail
xreplica8 replica7 replica_gate VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=1.22 pd=0 ps=8.98 $ unit tail

* replica cascode
xcascode VREP VCASC_IN tail_drain VSS sky130_fd_pr__nfet_01v8_lvt w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98 $ unit cascode, so the replica's drain sits where a load tail's does

* replica gate select
xgate_n replica_gate loop VBUF VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kOhm with xgate_p, far above the store loop against the 0.24 pF gate
xgate_p replica_gate loop_bar VBUF VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, to pass 1.05 V at 1.62 V
xgate_off replica_gate loop_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the replica gate in under 1 ns

* replica drain preset
* VREP is held on VBUF from the clamp's release until the tail switch has closed, so the switch closes onto the held voltage
* instead of the mirror's overshoot while the long replica channel turns on
xpreset_bar_pa preset_bar strobe VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum nand
xpreset_bar_pb preset_bar sample_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum nand
xpreset_bar_na preset_bar strobe preset_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0 pd=2.26 ps=0 $ doubled for the stack
xpreset_bar_nb preset_stack sample_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0 as=0.24 pd=0 ps=2.26 $ doubled for the stack
xpreset VREP preset_bar VBUF VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt passes 1.05 V at 1.62 V, a few kOhm against the mirror's 10 uA

* replica drain clamp
xclamp VREP loop_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks the mirror's 10 uA with VREP under 10 mV

* tail sample switch and dummy
* the switch and the dummy share one small held diffusion, and no nfet diffusion touches VHOLD
xsample_tail VHOLD sample_bar VREP VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.21 as=0.24 pd=1.34 ps=2.26 $ lvt passes 1.05 V from either side, narrow for a small held diffusion
xdummy_tail VHOLD sample VHOLD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.21 pd=1.42 ps=1.34 $ half width cancels the switch's channel charge and overlap

* cascode sample switches, dummy and middle clamp
* two switches in series with their middle node on VSS in hold keep the held-side switch reverse-biased wherever VCASC_IN floats
xsample_cascode_in cascode_middle sample_bar VCASC_IN VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as the tail's switch
xsample_cascode VCASC sample_bar cascode_middle VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.21 as=0.24 pd=1.34 ps=2.26 $ as the tail's switch
xdummy_cascode VCASC sample VCASC VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.21 pd=1.42 ps=1.34 $ half width
xcascode_clamp cascode_middle loop_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, it carries only leakage

* bias sample gates, dummies and middle nodes
* a transmission gate passes 0.72 V at every corner
* each side is two switches in series whose middle node is parked on the far rail in hold, so the held-side switches stay reverse-biased wherever VBN_IN floats
xsample_bias_in_n bias_middle_n sample VBN_IN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, L 0.5 for less subthreshold leakage
xsample_bias_n VBN sample bias_middle_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as above
xdummy_bias_n VBN sample_bar VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.06 as=0.06 pd=0.71 ps=0.71 $ half the channel at the minimum width, so half the length
xbias_lift bias_middle_n loop VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, it carries only leakage
xsample_bias_in_p bias_middle_p sample_bar VBN_IN VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as the tail's switch
xsample_bias_p VBN sample_bar bias_middle_p VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.21 as=0.24 pd=1.34 ps=2.26 $ as the tail's switch
xdummy_bias_p VBN sample VBN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.21 pd=1.42 ps=1.34 $ half width
xbias_drop bias_middle_p loop_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, it carries only leakage

* storage
xtail_cap1 VHOLD VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ four 1 pF plates make C_TAIL
xtail_cap2 VHOLD VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ as above
xtail_cap3 VHOLD VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ as above
xtail_cap4 VHOLD VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ as above
xcascode_cap VCASC VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ C_CASC, 1 pF
xbias_cap VBN VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ C_BIAS, 0.5 pF

.ends hold
