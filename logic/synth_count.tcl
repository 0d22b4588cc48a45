yosys -import

set root [file dirname [file dirname [file normalize [info script]]]]
set build [expr {[info exists ::env(LOGIC_BUILD)] ? $::env(LOGIC_BUILD) : "$root/build/logic"}]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set sources [list $root/rtl/ms_count.sv $root/logic/ms_count_test.sv]

set dont_use {}
foreach pattern {*probe* *lpflow* *clkdly* *dlygate* *dlymetal*} {
    lappend dont_use -dont_use $pattern
}
file mkdir $build

# READ
read_slang {*}$sources --top ms_count_test
hierarchy -check -top ms_count_test
read_liberty -lib $liberty

# SYNTHESIS
# Same mapping as logic/synth.tcl, so the counter gets the cells it has in ms_logic.
synth -top ms_count_test -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# TIES AND PORT BUFFERS
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
splitnets -ports
opt_clean -purge
check -assert -noinit

# REPORTS AND NETLISTS
tee -o $build/ms_count_test_stat.txt stat -liberty $liberty
write_json $build/ms_count_test_gates.json
write_verilog -noattr $build/ms_count_test_gates.v
