supply testbench at the widest EN: the whole macro from reset through its first store and eight hold periods
* gmin = 1e-15 comes from the configuration's spice options
* the loads and the input drivers have their own supplies, so vdd carries the macro's current alone
* a cycle's charge is the first store's, from power-up to the end of count 0, and 122 hold periods at the
* mean of the eight after it; the first store after reset is awake 1.5 periods longer than a refresh and
* stores one period longer, so the figure lies above a whole cycle's

.option reltol=1e-4

.include ../ip/pomba.spice
.include ../ip/pomba_core.spice
.include trim_drivers.spice
.include trim_search.spice

vdd vdd 0 {vsup}
vdrive drive 0 {vsup}

* 2 MHz clock rising at 250 ns, EN from 20 to 250 ns after each rising edge, reset until 200 ns
vclock clock_n 0 pulse({vsup} 0 250n 1n 1n 249n 500n)
ven en_n 0 pulse({vsup} 0 270n 1n 1n 229n 500n)
vreset reset 0 pwl(0 {vsup} 200n {vsup} 201n 0)
xclock clock_n test 0 0 drive drive clk sky130_fd_sc_hd__nor2_2
xen en_n test 0 0 drive drive en sky130_fd_sc_hd__nor2_2
xreset reset 0 0 drive drive rst_n sky130_fd_sc_hd__inv_2
xtrim drive trim0 trim1 trim2 trim3 test trim_drivers
vtester itest 0 0.9

xdut vdd 0 clk rst_n en trim0 trim1 trim2 trim3 test itest vtail vcasc ready pomba
cready ready 0 20f

.include receiver.spice

.control
save v(clk) v(en) v(xdut.str) i(vdd)
tran 1n 7.3u 0 5n
let half = v(clk)[length(v(clk)) - 1] / 2
meas tran store_end when v(xdut.str)=half fall=1
meas tran hold_start when v(clk)=half rise=1 td=store_end
meas tran hold_stop when v(clk)=half rise=9 td=store_end
meas tran en_rise when v(en)=half rise=1 td=hold_start
meas tran en_fall when v(en)=half fall=1 td=hold_start
meas tran store_charge integ i(vdd) from=0 to=hold_start
meas tran hold_charge integ i(vdd) from=hold_start to=hold_stop

* the supply source's current flows into its positive node, so the macro's draw reads negative
let hold_period = (hold_stop - hold_start) / 8
let store_charge_pc = -1e12 * store_charge
let hold_ua = -1e6 * hold_charge / (hold_stop - hold_start)
let idd = -1e6 * (store_charge + 122 * hold_charge / 8) / (128 * hold_period)
let en_width_ns = 1e9 * (en_fall - en_rise)
let store_end_us = 1e6 * store_end
echo "store_charge_pc = $&store_charge_pc"
echo "hold_ua = $&hold_ua"
echo "en_width_ns = $&en_width_ns"
echo "store_end_us = $&store_end_us"
* a counter that slipped stores elsewhere, and then no figure is printed
if abs(store_end - 2.7505u) lt 50n
  echo "idd_avg_ua = $&idd"
else
  echo "the first store ended at $&store_end_us us, where 2.75 us was expected"
end
rusage time
.endc
.end
