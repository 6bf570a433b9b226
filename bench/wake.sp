wake testbench: tail current after each EN rise in hold and inside the store window
* gmin = 1e-15 comes from the configuration's spice options
* a first store after power-up sets the held nodes, and the second wake window is judged with hold

.include core.spice
.include trim_search.spice

vdd vdd 0 {vsup}

* count 123 starts at 200 ns and, for a short cycle, again at 4.2 us
ven_bias en_bias_n 0 pwl(0 {vsup} 200n {vsup} 201n 0 2950n 0 2951n {vsup} 4200n {vsup} 4201n 0 6950n 0 6951n {vsup})
vstore store_n 0 pwl(0 {vsup} 1450n {vsup} 1451n 0 2950n 0 2951n {vsup} 5450n {vsup} 5451n 0 6950n 0 6951n {vsup})
vstr str_n 0 pwl(0 {vsup} 1700n {vsup} 1701n 0 2700n 0 2701n {vsup} 5700n {vsup} 5701n 0 6700n 0 6701n {vsup})
ven en_n 0 pulse({vsup} 0 300n 1n 1n 24n 500n)

.control
save v(en) v(str) i(vtail)
set wr_singlescale
set wr_vecnames
tran 0.1n 7.4u 0 0.2n
let en = v(en)
let str = v(str)
let i_tail = i(vtail)
wrdata wake en str i_tail
.endc
.end
