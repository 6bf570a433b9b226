* the including testbench drives en_bias_n, store_n, str_n and en_n from {vsup}, and includes
* trim_search.spice to set trim_code

.include ../ip/pomba_core.spice
.include trim_drivers.spice

xcore vdd 0 en_bias str buf_en en trim0 trim1 trim2 trim3 test itest vtail vcasc pomba_core

* controls through kit cells on the macro supply, as the sequencer drives them; TEST holds EN_BIAS high
xen_bias_sequence en_bias_n 0 0 vdd vdd en_bias_sequence sky130_fd_sc_hd__inv_2
xen_bias en_bias_sequence test 0 0 vdd vdd en_bias sky130_fd_sc_hd__or2_2
xstr str_n 0 0 vdd vdd str sky130_fd_sc_hd__inv_2
xstore store_n 0 0 vdd vdd store sky130_fd_sc_hd__inv_2
xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_2
xbuf_en en store 0 0 vdd vdd buf_en sky130_fd_sc_hd__or2_2

xtrim vdd trim0 trim1 trim2 trim3 test trim_drivers
vtester itest 0 0.9

.include receiver.spice
