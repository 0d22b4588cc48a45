merit-stamp conversion 100 ns after power-up enable
.include benches/tb.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/ms_channel.sp
.include benches/logic_cosim.inc

.param amp=0.2
.param vcm=1.1 vth_offset=30m
* Nominal trim code, the trim bench's code at tt (120.11 ps free-running at code 14, schematic)
.param code=14

* SUPPLY AND PINS
VDD vdd 0 {vdd}
XIREF iref 0 vdd tb_iref
XVCM vcm 0 tb_level level={vcm}
XVTH vth 0 tb_level level={vcm+vth_offset}
XRST rst_n 0 tb_step t0=5n v0=0 v1={vdd}
XTEST test 0 tb_level level=0
XSTOP stop 0 tb_clock delay=0 period=160n high=10n
* Steps held under one Icarus tick where the logic's inputs switch at ss_cold: the reset
* release, and STOP_CAP about 18 ns after each STOP rise. Rejected steps there had fallen back
* past the logic (Icarus shim time reversals at 5.8 ns and at STOP + 18.3 ns).
XHRST 0 tb_step_hint t0=5.3n span=1.5n
XHCAP0 0 tb_step_hint t0=16.3n span=4n
XHCAP1 0 tb_step_hint t0=176.3n span=4n
XHCAP2 0 tb_step_hint t0=336.3n span=4n
XHCAP3 0 tb_step_hint t0=496.3n span=4n
XHCAP4 0 tb_step_hint t0=656.3n span=4n
XHCAP5 0 tb_step_hint t0=816.3n span=4n
XHCAP6 0 tb_step_hint t0=976.3n span=4n
XHCAP7 0 tb_step_hint t0=1136.3n span=4n
XHCAP8 0 tb_step_hint t0=1296.3n span=4n
XHCAP9 0 tb_step_hint t0=1456.3n span=4n
XHCAP10 0 tb_step_hint t0=1616.3n span=4n
XHCAP11 0 tb_step_hint t0=1776.3n span=4n
XHCAP12 0 tb_step_hint t0=1936.3n span=4n
XHCAP13 0 tb_step_hint t0=2096.3n span=4n

* Awake, then PU falls at 260 ns in the middle of a conversion (START at 220 ns),
* and rises again at 1460 ns
VPU pun 0 PWL(0 0 1n {vdd} 260n {vdd} 261n 0 1460n 0 1461n {vdd})
* Steps held under one Icarus tick while PU crosses the logic's input buffer, where a rejected
* step had fallen back past the logic at ss_cold (Icarus shim time reversal at 1460.8 ns)
XHPU1 0 tb_step_hint t0=0.2n span=1.6n
XHPU2 0 tb_step_hint t0=260.2n span=1.6n
XHPU3 0 tb_step_hint t0=1460.2n span=1.6n
RPU pun pu 1k

* TRIM PINS
XT0 t0 0 tb_level level={vdd*(floor(code/1)-2*floor(code/2))}
XT1 t1 0 tb_level level={vdd*(floor(code/2)-2*floor(code/4))}
XT2 t2 0 tb_level level={vdd*(floor(code/4)-2*floor(code/8))}
XT3 t3 0 tb_level level={vdd*(floor(code/8)-2*floor(code/16))}
XT4 t4 0 tb_level level={vdd*(floor(code/16)-2*floor(code/32))}

* FT PULSES
* 40 ns intervals at PU + 100 ns and again 480 ns later, both ending on a STOP rise
XFT ft 0 tb_ft
XP0 ft 0 tb_ft_pulse_cosim t0=220n amp={amp}
XP1 ft 0 tb_ft_pulse_cosim t0=1560n amp={amp}
XP2 ft 0 tb_ft_pulse_cosim t0=2040n amp={amp}

* CHANNEL AND LOGIC
XDUT vdd 0 ft vcm vth iref pu t0 t1 t2 t3 t4 en enb pre preb start pud
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 ms_channel
XLOGIC vdd 0 stop rst_n pu pud test start q0 q1 q2 q3 q4 q5 q6 q7 q8 en enb pre preb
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
save v(vdd) v(ft) v(vth) v(vcm) v(xdut.inp) v(xdut.pb_dac) v(stop) v(start) v(en) v(pre) v(hit) v(ovf)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10)
tran 5n 2.16u

* CONVERSION WINDOWS
* benches/wakeup.py reads both windows and prints the figures. The wake-up one starts as PU
* reaches the rail, so that it also holds the search for false edges, and each ends 45 ns after
* its STOP rise, past the capture at every corner.
set tranplot = $curplot
set wr_singlescale
set wr_vecnames
let cut-tstart = 1461n
let cut-tstop = 1645n
cutout
wrdata wakeup_wake.txt v(vdd) v(ft) v(vth) v(vcm) v(xdut.inp) v(xdut.pb_dac) v(stop) v(start) v(en) v(pre)
+ v(hit) v(ovf) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10)
setplot $tranplot
let cut-tstart = 2025n
let cut-tstop = 2125n
cutout
wrdata wakeup_settled.txt v(vdd) v(ft) v(vth) v(vcm) v(xdut.inp) v(xdut.pb_dac) v(stop) v(start) v(en) v(pre)
+ v(hit) v(ovf) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10)
.endc
.end
