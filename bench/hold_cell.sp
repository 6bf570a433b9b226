hold cell testbench: step of the held tail voltage as the switches open
* gmin = 1e-15 comes from the configuration's spice options
* the reference runs at the middle trim code, which sets the current within the process spread

.include ../ip/reference.spice
.include ../ip/bias_mirror.spice
.include ../ip/hold.spice
.include ../ip/buffer.spice
.include trim_drivers.spice

vdd vdd 0 {vsup}
xtrim vdd trim0 trim1 trim2 trim3 test trim_drivers

* the store starts after three periods of reference and ends two periods later
ven_bias en_bias_n 0 0
vbuf_en buf_en_n 0 0
vstr str_n 0 pwl(0 {vsup} 1500n {vsup} 1501n 0 2500n 0 2501n {vsup})
xen_bias en_bias_n 0 0 vdd vdd en_bias sky130_fd_sc_hd__inv_2
xbuf_en buf_en_n 0 0 vdd vdd buf_en sky130_fd_sc_hd__inv_2
xstr str_n 0 0 vdd vdd str sky130_fd_sc_hd__inv_2

xreference vdd 0 en_bias trim0 trim1 trim2 trim3 vbp reference
xmirror vdd 0 en_bias test vbp vrep vcasc_in vbn_in itest bias_mirror
vtester itest_bias 0 0.9
ritest itest itest_bias 1k
xdut vdd 0 str vrep vbuf vhold vcasc_in vcasc vbn_in vbn hold
xbuffer vdd 0 buf_en vhold vbuf vbn vbuf buffer

* two unit cascode gates of the receiver on VCASC, with their wire
xcascode_load1 0 vcasc 0 0 sky130_fd_pr__nfet_01v8_lvt w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
xcascode_load2 0 vcasc 0 0 sky130_fd_pr__nfet_01v8_lvt w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
xcascode_wire vcasc 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.control
save v(vdd) v(str) v(vhold) v(vrep) v(vbuf)
tran 0.5n 2.8u 0 2n
let half = v(vdd)[0]/2
meas tran str_fall when v(str)=$&half fall=1
let before = str_fall - 2n
let after = str_fall + 250n
meas tran vhold_open find v(vhold) at=$&before
meas tran vhold_held find v(vhold) at=$&after
meas tran vrep_held find v(vrep) at=$&after
let step = 1e3*(vhold_held - vhold_open)
let hold_step_mv = abs(step)
let vhold_mv = 1e3*vhold_open
let vrep_mv = 1e3*vrep_held
echo "hold_step_mv = $&hold_step_mv"
echo "hold_step_signed_mv = $&step"
echo "vhold_mv = $&vhold_mv"
echo "vrep_held_mv = $&vrep_mv"
.endc

.end
