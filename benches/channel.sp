merit-stamp whole channel at the nominal trim code, tt
.include benches/tb.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/ms_channel.sp
.include benches/logic_cosim.inc

.param amp=0.2
.param vcm=1.1 vth_offset=30m
* Nominal trim code, from the ring period at tt (2.180 ns at code 10, benches/ring_corner.py)
.param code=10
.csparam ftmid={amp/2}
.csparam vmid={vdd/2}

* SUPPLY AND PINS
VDD vdd 0 {vdd}
XIREF iref 0 vdd tb_iref
XVCM vcm 0 tb_level level={vcm}
XVTH vth 0 tb_level level={vcm+vth_offset}
XPU pu 0 tb_step t0=1n v0=0 v1={vdd}
XRST rst_n 0 tb_step t0=5n v0=0 v1={vdd}
XTEST test 0 tb_level level=0
XSTOP stop 0 tb_clock delay=100n period=160n high=10n

* TRIM PINS
XT0 t0 0 tb_level level={vdd*(floor(code/1)-2*floor(code/2))}
XT1 t1 0 tb_level level={vdd*(floor(code/2)-2*floor(code/4))}
XT2 t2 0 tb_level level={vdd*(floor(code/4)-2*floor(code/8))}
XT3 t3 0 tb_level level={vdd*(floor(code/8)-2*floor(code/16))}
XT4 t4 0 tb_level level={vdd*(floor(code/16)-2*floor(code/32))}

* FT PULSES
* Window k is live from 110 + 160 k ns to the STOP rise at 260 + 160 k ns.
XFT ft 0 tb_ft
XP0 ft 0 tb_ft_pulse t0={260n-2n} amp={amp}
* two pulses in window 1, the first one counts
XP1a ft 0 tb_ft_pulse t0={420n-9.7n} amp={amp}
XP1b ft 0 tb_ft_pulse t0={420n-4n} amp={amp}
XP2 ft 0 tb_ft_pulse t0={580n-17.3n} amp={amp}
XP3 ft 0 tb_ft_pulse t0={740n-45n} amp={amp}
XP4 ft 0 tb_ft_pulse t0={900n-61.7n} amp={amp}
* a 3 ns interval right after a freeze at fine 10, its START still high when STOP falls
XP5 ft 0 tb_ft_pulse t0={1060n-3n} amp={amp}
* carry from coarse 31 to 32
XP6 ft 0 tb_ft_pulse t0={1220n-68.9n} amp={amp}
XP7 ft 0 tb_ft_pulse t0={1380n-69.15n} amp={amp}
XP8 ft 0 tb_ft_pulse t0={1540n-69.4n} amp={amp}
XP9 ft 0 tb_ft_pulse t0={1700n-100n} amp={amp}
XP10 ft 0 tb_ft_pulse t0={1860n-130n} amp={amp}
* carry from coarse 62 to 63
XP11 ft 0 tb_ft_pulse t0={2020n-135.8n} amp={amp}
XP12 ft 0 tb_ft_pulse t0={2180n-136.3n} amp={amp}
* START held across STOP falling, then a window with no pulse that must read no HIT
XP13 ft 0 tb_ft_pulse t0={2340n-5n} amp={amp}
* 145 ns, a START 5 ns after STOP falls, just after re-arm: OVF and 1151
XP15 ft 0 tb_ft_pulse t0={2660n-145n} amp={amp}

* CHANNEL AND LOGIC
XDUT vdd 0 ft vcm vth iref pu t0 t1 t2 t3 t4 en enb pre preb start pud
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 ms_channel
XLOGIC vdd 0 stop rst_n pu pud test start q0 q1 q2 q3 q4 q5 q6 q7 q8 en enb pre preb
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 hit ovf msb ms_logic

* Output pins see the tile's register inputs and wire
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

.control
set num_threads=1
save v(ft) v(stop) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(code7) v(code8) v(code9) v(code10) v(hit) v(ovf) v(start)
tran 2n 2.7u
let nwin = 16
let tfall0 = 110n
let period = 160n


.endc
.include benches/readout.inc
.end
