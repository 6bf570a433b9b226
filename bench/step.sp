supply step testbench: 100 mV in 1 ns and back during hold, EN held high
* gmin = 1e-15 comes from the configuration's spice options
* the first edge goes toward 1.8 V, at 1.8 V itself downward

.include core.spice
.include trim_search.spice

.param step={0.1*sgn(1.79 - vdd)}
vdd vdd 0 pwl(0 {vsup} 3450n {vsup} 3451n {vsup + step} 3650n {vsup + step} 3651n {vsup})

* count 123 starts at 200 ns; after the store EN stays high from 3.3 us to 3.8 us
ven_bias en_bias_n 0 pwl(0 {vsup} 200n {vsup} 201n 0 2950n 0 2951n {vsup})
vstore store_n 0 pwl(0 {vsup} 1450n {vsup} 1451n 0 2950n 0 2951n {vsup})
vstr str_n 0 pwl(0 {vsup} 1700n {vsup} 1701n 0 2700n 0 2701n {vsup})
ven en_n 0 pwl(0 {vsup}
+ 300n {vsup} 301n 0 325n 0 326n {vsup} 800n {vsup} 801n 0 825n 0 826n {vsup}
+ 1300n {vsup} 1301n 0 1325n 0 1326n {vsup} 1800n {vsup} 1801n 0 1825n 0 1826n {vsup}
+ 2300n {vsup} 2301n 0 2325n 0 2326n {vsup} 2800n {vsup} 2801n 0 2825n 0 2826n {vsup}
+ 3300n {vsup} 3301n 0 3800n 0 3801n {vsup})

.control
save v(vdd) i(vtail)
set wr_singlescale
set wr_vecnames
tran 0.5n 3.9u 0 1n
let vdd = v(vdd)
let i_tail = i(vtail)
wrdata step vdd i_tail
.endc
.end
