buffer testbench: follower output after a 100 mV supply step, EN high, input held
* gmin = 1e-15 comes from the configuration's spice options
* the step goes toward 1.8 V and back, as the core's supply-step testbench does

.include ../ip/buffer.spice
.include ../ip/gating.spice
.include load.spice

.param step={0.1*sgn(1.79 - vdd)}
vdd vdd 0 pwl(0 {vdd} 600n {vdd} 601n {vdd + step} 900n {vdd + step} 901n {vdd})

* held input: a unit tail diode at 10 uA, filtered onto C_TAIL as the hold cell stores it
ireplica vdd replica 10u
xreplica1 replica replica replica1 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=1.22 as=0 pd=8.98 ps=0
xreplica2 replica1 replica replica2 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xreplica3 replica2 replica replica3 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xreplica4 replica3 replica replica4 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xreplica5 replica4 replica replica5 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xreplica6 replica5 replica replica6 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xreplica7 replica6 replica replica7 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=0 pd=0 ps=0
xreplica8 replica7 replica 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1.25 ad=0 as=1.22 pd=0 ps=8.98
rhold replica vhold 100meg
xtail_cap vhold 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=4

* held tail bias: the mirror's bias diode and its enable switch at 5 uA, onto C_BIAS
ibias vdd bias 5u
xbias_diode bias bias bias_source 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_switch bias_source high 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
rbias bias vbn 100meg
xbias_cap vbn 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* held cascode line and the receiver's input common mode
vcascode cascode_source 0 1.2
rcascode cascode_source vcasc 100meg
xcascode_cap vcasc 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
vcm cm_source 0 {vdd - 0.25}
rcm cm_source vcm 10k

* enables from kit inverters on the stepped supply
xhigh 0 0 0 vdd vdd high sky130_fd_sc_hd__inv_2

xdut vdd 0 high vhold vbuf vbn vbuf buffer
xgating vdd 0 high vbuf vtail gating
xload1 vdd 0 vtail vcasc vcm 0 receiver_load
xload2 vdd 0 vtail vcasc vcm 0 receiver_load
xline vtail 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.control
save v(vdd) v(vbuf) v(vhold)
tran 0.5n 1u 0 1n
meas tran vbuf_before find v(vbuf) at=595n
meas tran vbuf_stepped find v(vbuf) at=651n
meas tran vbuf_settled find v(vbuf) at=895n
meas tran vbuf_returned find v(vbuf) at=951n
meas tran vhold_before find v(vhold) at=595n
meas tran vhold_returned find v(vhold) at=951n
let away = 1e3*abs(vbuf_stepped - vbuf_before)
let back = 1e3*abs(vbuf_returned - vbuf_settled)
let worst = away
if back gt away
  let worst = back
end
let input = 1e3*abs(vhold_returned - vhold_before)
let vbuf_mv = 1e3*vbuf_before
echo "buffer_step_mv = $&worst"
echo "buffer_step_away_mv = $&away"
echo "buffer_step_back_mv = $&back"
echo "vhold_moved_mv = $&input"
echo "vbuf_mv = $&vbuf_mv"
.endc

.end
