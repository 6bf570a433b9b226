POMBA reference and bias mirror start-up from EN_BIAS

* gmin = 1e-15 comes from the configuration's spice options
.include ../ip/reference.spice
.include ../ip/bias_mirror.spice

.param enable_delay=100n

vdd vdd 0 {vdd}

* enable, test and trim code 8 through kit inverters
venable enable_in 0 pulse(0 {vdd} {enable_delay} 1n 1n 10u 20u)
xenable1 enable_in 0 0 vdd vdd enable_b sky130_fd_sc_hd__inv_2
xenable2 enable_b 0 0 vdd vdd en_bias sky130_fd_sc_hd__inv_2
xtest 0 0 0 vdd vdd test sky130_fd_sc_hd__inv_2
xtrim0 vdd 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_2
xtrim1 vdd 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_2
xtrim2 vdd 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_2
xtrim3 0 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_2

xreference vdd 0 en_bias trim0 trim1 trim2 trim3 vbp reference
xmirror vdd 0 en_bias test vbp vrep vcasc_in vbn_in itest bias_mirror

* wire loads
cvbp vbp 0 20f
cvrep vrep 0 20f
cvcasc vcasc_in 0 20f
cvbn vbn_in 0 20f
citest itest 0 20f

* tester
vtester itest 0 0.9

* hold replica stand-in, unit cascode over the unit tail with its gate on its drain line
vreplica vrep replica_drain 0
xcascode replica_drain vcasc_in tail_drain 0 sky130_fd_pr__nfet_01v8_lvt w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
xtail1 tail_drain vrep tail_1 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=1.22 as=0 pd=8.98 ps=0
xtail2 tail_1 vrep tail_2 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xtail3 tail_2 vrep tail_3 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xtail4 tail_3 vrep tail_4 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xtail5 tail_4 vrep tail_5 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xtail6 tail_5 vrep tail_6 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xtail7 tail_6 vrep tail_7 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xtail8 tail_7 vrep 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=1.22 pd=0 ps=8.98

.control
set wr_singlescale
set wr_vecnames

* from the off state
save v(en_bias) vtester#branch vreplica#branch
tran 0.2n 3u 0 1n
let en_bias = v(en_bias)
let i_test = vtester#branch
let i_replica = vreplica#branch
wrdata startup_off en_bias i_test i_replica

* with every node discharged
alterparam enable_delay=0
reset
save v(en_bias) vtester#branch vreplica#branch
tran 0.2n 3u 0 1n uic
let en_bias = v(en_bias)
let i_test = vtester#branch
let i_replica = vreplica#branch
wrdata startup_cold en_bias i_test i_replica
.endc

.end
