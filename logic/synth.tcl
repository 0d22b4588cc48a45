yosys -import

set root [file dirname [file dirname [file normalize [info script]]]]
set build [expr {[info exists ::env(LOGIC_BUILD)] ? $::env(LOGIC_BUILD) : "$root/build/logic"}]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set sources [lmap name {ms_ctrl ms_count ms_decode ms_logic} {string cat $root/rtl/$name.sv}]

# Probe cells carry metal on every layer and lpflow cells need a second supply.
set dont_use {}
foreach pattern {*probe* *lpflow* *clkdly* *dlygate* *dlymetal*} {
    lappend dont_use -dont_use $pattern
}
file mkdir $build

# READ
read_slang {*}$sources --top ms_logic --keep-hierarchy
hierarchy -check -top ms_logic
read_liberty -lib $liberty

# SYNTHESIS
# The hierarchy is kept through technology mapping so that ABC cannot pull the
# decoder past the EN gating in ms_logic and hang it on the running ring nodes.
synth -top ms_logic
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
flatten
opt_clean -purge

# TIES AND PORT BUFFERS
# Constants go through conb_1 and a port driven by another port gets a buffer,
# so that the SPICE netlist has no net tied straight to a rail or port.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
splitnets -ports
opt_clean -purge
check -assert -noinit

# REPORTS AND NETLISTS
tee -o $build/ms_logic_stat.txt stat -liberty $liberty
write_json $build/ms_logic_gates.json
write_verilog -noattr $build/ms_logic_gates.v
