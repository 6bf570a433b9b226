power-up testbench: VDD ramps from 0, RST_N is released 1 us after the ramp, then the first store and its first EN
* gmin = 1e-15 comes from the configuration's spice options
* the input drivers share the ramping supply, as the baseband's own logic does
* the trim search runs first with the supply already up; only the judged run ramps it

.option reltol=1e-4

.include ../ip/pomba.spice
.include ../ip/pomba_core.spice
.include trim_drivers.spice
.include trim_search.spice

.param ramp=5u release={ramp + 1u}

* supply ramp
vdd vdd 0 pwl(0 {search*vsup} {ramp} {vsup})

* 2 MHz clock and EN 100 ns after each rising edge, from the start of the ramp
vclock clock_n 0 pulse({vsup} 0 250n 1n 1n 249n 500n)
ven en_n 0 pulse({vsup} 0 350n 1n 1n 24n 500n)
vreset reset 0 pwl(0 {vsup} {release} {vsup} {release + 1n} 0)
xclock clock_n test 0 0 vdd vdd clk sky130_fd_sc_hd__nor2_2
xen en_n test 0 0 vdd vdd en sky130_fd_sc_hd__nor2_2
xreset reset 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_2
xtrim vdd trim0 trim1 trim2 trim3 test trim_drivers
vtester itest 0 0.9

xdut vdd 0 clk rst_n en trim0 trim1 trim2 trim3 test itest vtail vcasc ready pomba
cready ready 0 20f

.include receiver.spice

.control
save v(vdd) v(rst_n) v(en) v(xdut.str) v(ready) i(vtail) @m.xdut.xcore.xbias_mirror.xreplica_cascode.msky130_fd_pr__pfet_01v8_lvt[id]
tran 1n 10u 0 5n

* reference-set current: the mirror's replica branch, 1 ns before the switches open
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran reset_release when v(rst_n)=half rise=1
meas tran store_end when v(xdut.str)=half fall=1
meas tran ready_rise when v(ready)=half rise=1
let before_store = store_end - 1n
meas tran mrep find @m.xdut.xcore.xbias_mirror.xreplica_cascode.msky130_fd_pr__pfet_01v8_lvt[id] at=$&before_store
meas tran en_end when v(en)=half fall=1 td=$&store_end
let read_at = en_end - 0.5n
meas tran tail find i(vtail) at=$&read_at

* figures
let store_after_release_us = (store_end - reset_release) * 1e6
let ready_after_store_ns = (ready_rise - store_end) * 1e9
let mrep_ua = abs(mrep) * 1e6
let tail_ua = abs(tail) * 1e6
let error_pct = 100 * abs(tail_ua - mrep_ua) / mrep_ua
echo "store_after_release_us = $&store_after_release_us"
echo "ready_after_store_ns = $&ready_after_store_ns"
echo "mrep_ua = $&mrep_ua"
echo "tail_ua = $&tail_ua"
echo "error_pct = $&error_pct"
.endc
.end
