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
