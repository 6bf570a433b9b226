cycle testbench: the whole macro with its sequencer, from reset through two stores and a hold
* gmin = 1e-15 comes from the configuration's spice options
* the loads and the input drivers have their own supplies, so vdd carries the macro's current alone
* the reference-set current is the mirror's replica branch, which MREP carries in the store
* at the default reltol the kit's flip-flops sometimes settle into the wrong state at a clock edge

.option reltol=1e-4

.include ../ip/pomba.spice
.include ../ip/pomba_core.spice
.include trim_drivers.spice
.include trim_search.spice

vdd vdd 0 {vsup}
vdrive drive 0 {vsup}

* 2 MHz clock rising at 250 ns, EN 100 ns after each rising edge, reset until 200 ns
vclock clock_n 0 pulse({vsup} 0 250n 1n 1n 249n 500n)
ven en_n 0 pulse({vsup} 0 350n 1n 1n 24n 500n)
vreset reset 0 pwl(0 {vsup} 200n {vsup} 201n 0)
* the trim search, with TEST high, stops the clock and EN to save time steps
xclock clock_n test 0 0 drive drive clk sky130_fd_sc_hd__nor2_2
xen en_n test 0 0 drive drive en sky130_fd_sc_hd__nor2_2
xreset reset 0 0 drive drive rst_n sky130_fd_sc_hd__inv_2
xtrim drive trim0 trim1 trim2 trim3 test trim_drivers
vtester itest 0 0.9

xdut vdd 0 clk rst_n en trim0 trim1 trim2 trim3 test itest vtail vcasc ready pomba
cready ready 0 20f

.include receiver.spice

.control
save v(en) v(xdut.str) i(vtail) i(vdd) @m.xdut.xcore.xbias_mirror.xreplica_cascode.msky130_fd_pr__pfet_01v8_lvt[id] v(ready)
set wr_singlescale
set wr_vecnames
tran 1n 67.6u 0 5n
let en = v(en)
let str = v(xdut.str)
let i_tail = i(vtail)
let i_mrep = @m.xdut.xcore.xbias_mirror.xreplica_cascode.msky130_fd_pr__pfet_01v8_lvt[id]
let i_vdd = i(vdd)
let ready = v(ready)
wrdata cycle en str i_tail i_mrep i_vdd ready
rusage time
.endc
.end
