* merit-stamp testbench sources

* TILE REFERENCE
* The tile sinks 20 uA through an NMOS mirror. It stays on in sleep, as on the tile.
.subckt tb_iref IREF VSS VDD
I0 VDD nd 20u
XMD nd nd VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO IREF nd VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* SIPM FAST TERMINAL
* The sensor's fast terminal is about 40 pF. Its DC level is held by the sensor bias network (1 Mohm here).
.subckt tb_ft FT VSS
CD FT VSS 40p
RD FT VSS 1meg
.ends

* One photon burst: a fast lobe lifts the 40 pF by amp in 200 ps, and the balancing lobe
* removes the same charge over 40 ns, because a capacitive pickoff carries no net charge.
.subckt tb_ft_pulse FT VSS t0=10n amp=70m
I1 VSS FT PWL(0 0 {t0} 0 {t0+100p} {amp*40p/100p} {t0+200p} 0 {t0+1n} 0
+ {t0+21n} {-amp*40p/20n} {t0+41n} 0)
.ends

* The same burst for a deck that runs d_cosim. d_cosim runs the logic to the end of every step
* before ngspice checks the step's truncation error, and the Icarus shim reports a time reversal
* when a rejected step falls back more than one 10 ps tick. The hint keeps every step under a tick
* from 0.3 ns to 1.5 ns after t0, where START and its logic input buffer switch at every corner.
.subckt tb_ft_pulse_cosim FT VSS t0=10n amp=70m
XP FT VSS tb_ft_pulse t0={t0} amp={amp}
XH VSS tb_step_hint t0={t0+0.3n} span=1.2n
.ends

* STEP HINT
* Breakpoints 22 ps apart. ngspice starts a tenth of the gap after each breakpoint and at most
* doubles the step, so no step in the span is longer than 9 ps.
.subckt tb_step_hint VSS t0=0 span=1n
V1 n VSS PULSE(0 1m {t0} 22p 22p 22p 88p {ceil(span/88p)})
R1 n VSS 1k
.ends

* CLOCK AND STATIC DRIVERS
* 100 ohm source and 100 ps edges, as an on-tile clock buffer gives
.subckt tb_clock OUT VSS delay=0 period=160n high=10n
V1 n VSS PULSE(0 {vdd} {delay} 100p 100p {high-100p} {period})
R1 n OUT 100
.ends

.subckt tb_level OUT VSS level=0
V1 n VSS {level}
R1 n OUT 1k
.ends

* One step of a static pin (PU, RST_N), 1 ns edge through 1 kohm
.subckt tb_step OUT VSS t0=0 v0=0 v1=1.8
V1 n VSS PWL(0 {v0} {t0} {v0} {t0+1n} {v1})
R1 n OUT 1k
.ends
