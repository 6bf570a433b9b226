* trim_search.spice sets search and trim_code; TEST is high while it searches

.param search=0 trim_code=8
.param vsup={vdd + search*(1.8 - vdd)}
.param trim0={trim_code - 2*floor(trim_code/2)} trim1={floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim2={floor(trim_code/4) - 2*floor(trim_code/8)} trim3={floor(trim_code/8)}

.subckt trim_drivers supply trim0 trim1 trim2 trim3 test
vtrim0 trim0_n 0 {vsup*(1 - trim0)}
vtrim1 trim1_n 0 {vsup*(1 - trim1)}
vtrim2 trim2_n 0 {vsup*(1 - trim2)}
vtrim3 trim3_n 0 {vsup*(1 - trim3)}
vtest test_n 0 {vsup*(1 - search)}
xtrim0 trim0_n 0 0 supply supply trim0 sky130_fd_sc_hd__inv_1
xtrim1 trim1_n 0 0 supply supply trim1 sky130_fd_sc_hd__inv_1
xtrim2 trim2_n 0 0 supply supply trim2 sky130_fd_sc_hd__inv_1
xtrim3 trim3_n 0 0 supply supply trim3 sky130_fd_sc_hd__inv_1
xtest test_n 0 0 supply supply test sky130_fd_sc_hd__inv_1
.ends trim_drivers
