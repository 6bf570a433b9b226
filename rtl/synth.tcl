yosys -import

if {[info exists ::env(LIBERTY)]} {
    set liberty $::env(LIBERTY)
} else {
    set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
}

# the weakest drives are left out, so BUF_EN and EN_BIAS leave an or2_1
set avoid {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe* -dont_use sky130_fd_sc_hd__*_0}
file mkdir build/rtl

# Read with yosys' own frontend, because read_slang does not keep the declared port order,
# which the SPICE subcircuit follows.
read_liberty -lib $liberty
read_verilog -sv rtl/sequencer.sv
hierarchy -check -top sequencer
synth -top sequencer -flatten

# clock gating
# Every register with a load enable gets its clock through a kit clock gate instead. The falling-edge
# registers are first turned into rising-edge ones on an inverted clock, because the kit has no
# clock gate for a clock that idles high, and their inverters are merged so that they share one gate.
dfflegalize -cell {$_DFFE_PN0P_} 01 -cell {$_DFFE_PN1P_} 01 -cell {$_DFF_PN0_} 01 -cell {$_DFF_PN1_} 01
opt_merge
opt_clean
clockgate -liberty $liberty {*}$avoid

dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge

# constants stay literal, and tools/netlist_spice.py ties them to one conb_1 with both pins used
setundef -zero
splitnets -ports
opt_clean -purge

stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr build/rtl/sequencer.v
