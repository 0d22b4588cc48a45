.subckt ms_bias VDD VSS IREF PU NB_PRE NB_CMP PB_DAC PUD

* PU DEGLITCH
* PU enters through an RC filter and a Schmitt trigger, so a low pulse shorter than about 3 ns
* (4.3 ns at tt) never reaches PUF. Longer ones are left to the sleep gate below.
XR2 PU PUR VSS sky130_fd_pr__res_high_po W=0.35 L=54    $ 50 kohm
XC1 VSS PUR sky130_fd_pr__cap_mim_m3_1 W=4 L=4           $ 34 fF, MIM so the time constant holds over the swing
XM32 DP PUR VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM33 PUX PUR DP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM34 DP PUX VSS VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM35 PUX PUR DN VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM36 DN PUR VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM37 DN PUX VDD VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM38 PUF PUX VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM39 PUF PUX VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* POWER-UP INVERTER
XM1 PUB PUF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 PUB PUF VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SLEEP GATE
* The bias sleeps only while PUB is high and the timer has been emptied (SB high). A pulse
* that reaches the sleep switches has therefore reset the timer, and PUD has fallen first.
* Waking is not delayed, because PUB low alone turns the bias on.
XM40 PUE PUB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM41 PUE SB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM42 PUE PUB NS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM43 NS SB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM44 PUS PUE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM45 PUS PUE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* REFERENCE
XM3 PREF PREF VDD VDD sky130_fd_pr__pfet_01v8 W=10.25 L=1 ad=2.972 as=2.972 pd=21.08 ps=21.08   $ gm/ID 8 at 20 uA
XM4 PREF PUE IREF VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ series switch
XM5 IREF PUS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ pin clamp in sleep
XM6 PREF PUE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS LINES
XM7 NB_PRE PREF VDD VDD sky130_fd_pr__pfet_01v8 W=10.25 L=1 ad=2.972 as=2.972 pd=21.08 ps=21.08
XM8 NB_PRE NB_PRE VSS VSS sky130_fd_pr__nfet_01v8 W=2.35 L=0.5 ad=0.6815 as=0.6815 pd=5.28 ps=5.28   $ preamp tail / 10
XM9 NB_CMP PREF VDD VDD sky130_fd_pr__pfet_01v8 W=10.25 L=1 ad=2.972 as=2.972 pd=21.08 ps=21.08
XM10 NB_CMP NB_CMP VSS VSS sky130_fd_pr__nfet_01v8 W=3.6 L=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78    $ comparator tail / 3

* DAC BRANCH
* 62 copies of the DAC's unit, each its own instance, so that a DAC unit mirrors exactly
* 100 uA / 62 at the unit's own current density and drain voltage.
XMU0 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU1 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU2 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU3 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU4 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU5 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU6 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU7 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU8 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU9 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU10 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU11 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU12 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU13 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU14 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU15 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU16 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU17 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU18 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU19 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU20 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU21 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU22 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU23 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU24 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU25 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU26 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU27 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU28 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU29 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU30 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU31 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU32 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU33 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU34 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU35 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU36 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU37 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU38 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU39 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU40 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU41 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU42 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU43 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU44 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU45 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU46 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU47 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU48 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU49 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU50 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU51 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU52 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU53 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU54 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU55 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU56 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU57 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU58 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU59 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU60 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMU61 PB_DAC PB_DAC VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XM15 PB_DAC NB_PRE VSS VSS sky130_fd_pr__nfet_01v8 W=11.7 L=0.5 ad=3.393 as=3.393 pd=23.98 ps=23.98   $ 5 x NB_PRE diode, 100 uA

* SLEEP SWITCHES
XM16 NB_PRE PUS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17 NB_CMP PUS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM18 PB_DAC PUE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SETTLED-BIAS TIMER
XM19 CHG PUB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1 CHG TMR VSS sky130_fd_pr__res_high_po W=0.35 L=214   $ 200 kohm
XM20 TMR PUB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ fast reset when PU falls
XM21 VSS TMR VSS VSS sky130_fd_pr__nfet_01v8 W=7.5 L=5 ad=2.175 as=2.175 pd=15.58 ps=15.58   $ 224 fF gate, RC 45 ns for 62 ns to the Schmitt trip

* SCHMITT TRIGGER
XM22 SP TMR VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM23 SB TMR SP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM24 SP SB VSS VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM25 SB TMR SN VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM26 SN TMR VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM27 SN SB VDD VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PUD = PUF AND TIMER DONE
* PUX goes straight into the NOR, so PUD falls ahead of PUB and well ahead of the sleep gate.
XM28 NOR SB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM29 PUD PUX NOR VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM30 PUD SB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM31 PUD PUX VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* WIRE
CPREF PREF VSS 5f
CNBPRE NB_PRE VSS 10f      $ runs to the preamp
CNBCMP NB_CMP VSS 10f      $ runs to the comparator
CPUD PUD VSS 5f
.ends
