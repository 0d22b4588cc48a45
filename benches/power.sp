merit-stamp active power, back-to-back conversions near full range, logic as gates
.include benches/tb.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/ms_channel.sp
.include build/logic/ms_logic_gates.sp

.param amp=0.2
.param vcm=1.1 vth_offset=30m
.csparam vsupply={vdd}
* Nominal trim code, the trim bench's code at tt (120.11 ps free-running at code 14, schematic)
.param code=14

* SUPPLIES
* The macro's supply feeds the channel and its logic. The tile's reference mirror has a supply
* of its own, so its 20 uA are not counted.
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
VREF vref 0 {vdd}
XIREF iref 0 vref tb_iref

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

* 130 ns intervals in two windows in a row
XFT ft 0 tb_ft
XP0 ft 0 tb_ft_pulse t0={260n-130n} amp={amp}
XP1 ft 0 tb_ft_pulse t0={420n-130n} amp={amp}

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
save i(vdd) i(vddl) v(hit) v(ovf)
tran 2n 0.46u

* Two whole STOP periods, from the first STOP fall after wake-up settles
meas tran ianalog avg i(vdd) from=110n to=430n
meas tran ilogic avg i(vddl) from=110n to=430n

* BOTH WINDOWS CONVERTED
* The ring runs while preset, so a channel that never converts still draws nearly the active
* power. The figure is withheld and the run fails unless each window reads HIT and no OVF.
* The first window is read before the second one's capture, the second 38 ns after its STOP.
meas tran vhit1 find v(hit) at=418n
meas tran vovf1 find v(ovf) at=418n
meas tran vhit2 find v(hit) at=458n
meas tran vovf2 find v(ovf) at=458n
let hit1 = vhit1 gt vsupply/2
let ovf1 = vovf1 gt vsupply/2
let hit2 = vhit2 gt vsupply/2
let ovf2 = vovf2 gt vsupply/2
echo "hit1 = $&hit1"
echo "ovf1 = $&ovf1"
echo "hit2 = $&hit2"
echo "ovf2 = $&ovf2"
if (hit1 * hit2 * (1 - ovf1) * (1 - ovf2)) eq 0
  echo "error: a window did not convert, so no active power is given"
  quit 1
end

let active_mw = -(ianalog + ilogic) * vsupply * 1000
let logic_mw = -ilogic * vsupply * 1000
echo "logic_mw = $&logic_mw"
echo "active_mw = $&active_mw"
.endc
.end
