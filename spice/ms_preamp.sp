.subckt ms_preamp VDD VSS INP INN NB OP ON

* INPUT PAIR
XM1 ON INP TAIL VSS sky130_fd_pr__nfet_01v8 W=17.9 L=0.5 ad=5.191 as=5.191 pd=36.38 ps=36.38   $ gm/ID 12, WL for 1.8 mV sigma
XM2 OP INN TAIL VSS sky130_fd_pr__nfet_01v8 W=17.9 L=0.5 ad=5.191 as=5.191 pd=36.38 ps=36.38

* TAIL
XM3 TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 W=23.35 L=0.5 ad=6.771 as=6.771 pd=47.28 ps=47.28   $ 10 x the bias diode, 200 uA

* LOADS
* LVT diodes keep OP and ON high enough for the comparator at ss_cold.
XM4 ON ON VDD VDD sky130_fd_pr__pfet_01v8_lvt W=14.25 L=0.5 ad=4.132 as=4.132 pd=29.08 ps=29.08   $ 35 uA at gm/ID 8, gain 4
XM5 OP OP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=14.25 L=0.5 ad=4.132 as=4.132 pd=29.08 ps=29.08

* BLEEDERS
XM6 ON PB VDD VDD sky130_fd_pr__pfet_01v8 W=30.05 L=0.5 ad=8.714 as=8.714 pd=60.68 ps=60.68   $ 3.25 x reference, 65 uA
XM7 OP PB VDD VDD sky130_fd_pr__pfet_01v8 W=30.05 L=0.5 ad=8.714 as=8.714 pd=60.68 ps=60.68
XM8 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=9.25 L=0.5 ad=2.682 as=2.682 pd=19.08 ps=19.08      $ gm/ID 10 at 20 uA
XM9 PB NB VSS VSS sky130_fd_pr__nfet_01v8 W=2.35 L=0.5 ad=0.6815 as=0.6815 pd=5.28 ps=5.28      $ tail / 10

* WIRE
COP OP VSS 5f
CON ON VSS 5f
CTAIL TAIL VSS 3f
CPB PB VSS 3f
.ends
