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
