merit-stamp sleep current, PU low, STOP running, IREF sink on, logic as gates
.include benches/tb.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/ms_channel.sp
.include build/logic/ms_logic_gates.sp

.param vcm=1.1 vth_offset=30m
* Nominal trim code, the trim bench's code at tt (120.11 ps free-running at code 14, schematic)
.param code=14

VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
VREF vref 0 {vdd}
XIREF iref 0 vref tb_iref

XVCM vcm 0 tb_level level={vcm}
XVTH vth 0 tb_level level={vcm+vth_offset}
XPU pu 0 tb_level level=0
XRST rst_n 0 tb_step t0=5n v0=0 v1={vdd}
XTEST test 0 tb_level level=0
XSTOP stop 0 tb_clock delay=100n period=160n high=10n
* TRIM PINS
XT0 t0 0 tb_level level={vdd*(floor(code/1)-2*floor(code/2))}
XT1 t1 0 tb_level level={vdd*(floor(code/2)-2*floor(code/4))}
XT2 t2 0 tb_level level={vdd*(floor(code/4)-2*floor(code/8))}
XT3 t3 0 tb_level level={vdd*(floor(code/8)-2*floor(code/16))}
XT4 t4 0 tb_level level={vdd*(floor(code/16)-2*floor(code/32))}
XFT ft 0 tb_ft

XDUT vdd 0 ft vcm vth iref pu t0 t1 t2 t3 t4 en enb pre preb start pud
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 ms_channel
XLOGIC vddl 0 stop rst_n pu pud test start q0 q1 q2 q3 q4 q5 q6 q7 q8 en enb pre preb
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 hit ovf msb ms_logic

CC0 code0 0 5f
CC1 code1 0 5f
CC2 code2 0 5f
CC3 code3 0 5f
CC4 code4 0 5f
CC5 code5 0 5f
CC6 code6 0 5f
CC7 code7 0 5f
CC8 code8 0 5f
CC9 code9 0 5f
CC10 code10 0 5f
CHIT hit 0 5f
COVF ovf 0 5f
CMSB msb 0 5f

* KLU solver, faster here than the default sparse one at the same tolerances
.option klu

.control
set num_threads=1
save i(vdd) i(vddl) i(vref)
tran 5n 2.1u

* Six whole STOP periods after 1 us
meas tran ianalog avg i(vdd) from=1.1u to=2.06u
meas tran ilogic avg i(vddl) from=1.1u to=2.06u
meas tran iref_supply avg i(vref) from=1.1u to=2.06u
let idd_ua = -(ianalog + ilogic) * 1e6
let idd_logic_ua = -ilogic * 1e6
let iref_pin_ua = -iref_supply * 1e6
echo "idd_logic_ua = $&idd_logic_ua"
echo "iref_supply_ua = $&iref_pin_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
