.subckt ms_mgro_read VDD VSS N Q

* FIRST INVERTER
* The logic reads the frozen node through this one, so its trip point sets the state edges.
* A P/N ratio near 2.4 keeps the trip within about 30 mV of VDD/2 at every corner.
XMBN M N VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBP M N VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT INVERTER
XMON Q M VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMOP Q M VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ESTIMATED WIRE
CWM M VSS 0.5f
.ends
