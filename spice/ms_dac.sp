.subckt ms_dac VDD VSS PB T0 T1 T2 T3 T4 IDAC

* TRIM COMPLEMENTS
* T0..T4 are logic levels and 1 turns a group on. Two inverters restore each pin to the rails.
XMIN0 T0B T0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP0 T0B T0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN0 T0D T0B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP0 T0D T0B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN1 T1B T1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP1 T1B T1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN1 T1D T1B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP1 T1D T1B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN2 T2B T2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP2 T2B T2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN2 T2D T2B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP2 T2D T2B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN3 T3B T3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP3 T3B T3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN3 T3D T3B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP3 T3D T3B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN4 T4B T4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP4 T4B T4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN4 T4D T4B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP4 T4D T4B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* GROUP SWITCHES
* Each group's gate line is passed from PB or pulled to VDD, so no switch sits in the output path.
* A series switch at the output needs about 1 V of gate drive at the mid-rail IDAC node and pushed
* the units out of saturation at ss_cold. The always-on group has the same closed pass device.
XMSbase Gbase VDD PB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUbase Gbase VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS0 G0 T0D PB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU0 G0 T0D VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1 G1 T1D PB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU1 G1 T1D VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 G2 T2D PB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU2 G2 T2D VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3 G3 T3D PB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU3 G3 T3D VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4 G4 T4D PB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMU4 G4 T4D VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* UNITS
* W = 2.4 um, L = 1.6 um carries 1.61 uA (100 uA over 62 copies in ms_bias) at a VDSAT of 0.18 V,
* so the diode and the sink under it keep their headroom at 1.62 V. 31 units always on.
XU0 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU1 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU2 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU3 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU4 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU5 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU6 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU7 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU8 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU9 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU10 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU11 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU12 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU13 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU14 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU15 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU16 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU17 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU18 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU19 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU20 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU21 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU22 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU23 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU24 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU25 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU26 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU27 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU28 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU29 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU30 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU31 IDAC G0 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU32 IDAC G1 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU33 IDAC G1 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU34 IDAC G2 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU35 IDAC G2 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU36 IDAC G2 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU37 IDAC G2 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU38 IDAC G3 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU39 IDAC G3 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU40 IDAC G3 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU41 IDAC G3 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU42 IDAC G3 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU43 IDAC G3 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU44 IDAC G3 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU45 IDAC G3 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU46 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU47 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU48 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU49 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU50 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU51 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU52 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU53 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU54 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU55 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU56 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU57 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU58 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU59 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU60 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU61 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38

* PB DECOUPLING
* Holds the DAC gate line to VDD against the bias line's run from the front end.
XMCPB VDD PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 0.15 pF

* ESTIMATED WIRE
CWPB PB VSS 20f
CWO IDAC VSS 15f
CWGbase Gbase VSS 2f
CWG0 G0 VSS 2f
CWG1 G1 VSS 2f
CWG2 G2 VSS 2f
CWG3 G3 VSS 2f
CWG4 G4 VSS 2f
.ends
