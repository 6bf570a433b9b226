droop testbench: a store, then 123 hold periods with EN, up to the next STR
* gmin = 1e-15 comes from the configuration's spice options
* at the default reltol of 1e-3 the held node drifts by several microvolts a period with nothing conducting onto it
.option reltol=1e-4

.include core.spice
.include trim_search.spice

vdd vdd 0 {vsup}

* count 123 starts at 200 ns and again a cycle of 64 us later
ven_bias en_bias_n 0 pwl(0 {vsup} 200n {vsup} 201n 0 2950n 0 2951n {vsup} 64200n {vsup} 64201n 0)
vstore store_n 0 pwl(0 {vsup} 1450n {vsup} 1451n 0 2950n 0 2951n {vsup} 65450n {vsup} 65451n 0)
vstr str_n 0 pwl(0 {vsup} 1700n {vsup} 1701n 0 2700n 0 2701n {vsup} 65700n {vsup} 65701n 0)
ven en_n 0 pulse({vsup} 0 300n 1n 1n 24n 500n)

.control
save v(en) v(str) i(vtail) v(xcore.vrep)
set wr_singlescale
set wr_vecnames
tran 1n 65.8u 0 5n
let en = v(en)
let str = v(str)
let i_tail = i(vtail)
let vrep = v(xcore.vrep)
wrdata droop en str i_tail vrep
.endc
.end
