.subckt ms_mgro_stage VDD VSS A B C EN ENB PRE PREB VBN VBP Y

* ENABLE
* Next to Y, so that EN low cuts Y from the branch nodes, which go on moving after the freeze.
* With the enable at the rail side they kept feeding Y, and the ring ran on for up to 2 LSB.
XMPE Y ENB pu VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNE Y EN pd VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ONE STARVED BRANCH PER INPUT
* Each input has its own header and footer, so pu and pd follow the net current of the majority.
* Sources stay narrow because their drains share charge with pu and pd when an input switches.
XMHA hA VBP VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ gm/ID 5 at tt, code 12
XMPA pu A hA VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ short for drive at ss, 1.62 V; the widest that keeps ff_hot in order
XMNA pd A fA VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ lvt for headroom at 1.62 V
XMFA fA VBN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ gm/ID 6.5 at tt, code 12
XMHB hB VBP VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ gm/ID 5 at tt, code 12
XMPB pu B hB VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ short for drive at ss, 1.62 V; the widest that keeps ff_hot in order
XMNB pd B fB VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ lvt for headroom at 1.62 V
XMFB fB VBN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ gm/ID 6.5 at tt, code 12
XMHC hC VBP VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ gm/ID 5 at tt, code 12
XMPC pu C hC VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ short for drive at ss, 1.62 V; the widest that keeps ff_hot in order
XMNC pd C fC VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ lvt for headroom at 1.62 V
XMFC fC VBN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ gm/ID 6.5 at tt, code 12

* PRESET
* PRE drives the pull-down and PREB the pull-up. The ring ties the unused one to its off rail as a dummy.
* The ring stays enabled while preset, so each device must overpower three starved branches.
XMPP Y PREB VDD VDD sky130_fd_pr__pfet_01v8 W=9 L=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58      $ holds the node near its rail against three branches
XMNP Y PRE VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58   $ same, with the NMOS mobility
.ends

.subckt ms_tdc_core VDD VSS PB T0 T1 T2 T3 T4 EN ENB PRE PREB Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8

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

* DAC UNITS
* The diode unit of ms_bias (100 uA over 14 copies), so 7.1 uA at a VDSAT of 0.18 V, and the diode
* and the sink under it keep their headroom at 1.62 V. 21 units always on, so the 31 switched ones
* span 2.5 to 1 in current, because ss at 1.62 V needs about 1.9 times the current of ff at 1.98 V
* for the same period.
XU0 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU1 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU2 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU3 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU4 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU5 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU6 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU7 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU8 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU9 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU10 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU11 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU12 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU13 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU14 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU15 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU16 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU17 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU18 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU19 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU20 IDAC Gbase VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU21 IDAC G0 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU22 IDAC G1 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU23 IDAC G1 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU24 IDAC G2 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU25 IDAC G2 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU26 IDAC G2 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU27 IDAC G2 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU28 IDAC G3 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU29 IDAC G3 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU30 IDAC G3 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU31 IDAC G3 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU32 IDAC G3 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU33 IDAC G3 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU34 IDAC G3 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU35 IDAC G3 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU36 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU37 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU38 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU39 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU40 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU41 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU42 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU43 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU44 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU45 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU46 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU47 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU48 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU49 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU50 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XU51 IDAC G4 VDD VDD sky130_fd_pr__pfet_01v8 W=6.5 L=1 ad=1.885 as=1.885 pd=13.58 ps=13.58

* PB DECOUPLING
* Holds the DAC gate line to VDD against the bias line's run from the front end.
XMCPB VDD PB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 0.15 pF


* STARVE BIAS
* Each branch carries 5/8 of IDAC. XMDP is narrower than a header so that the headers give a
* little more than the footers, because equal rise and fall times need the surplus.
XMDN IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ 8/5 of a footer
XMCN VBP IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ one footer
XMDP VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ least phase error at tt that still trims ss_cold

* RING
* Stage k takes nodes k-1, k-3 and k-5. The preset pattern is 110101010 (fine code 0).
XS0 VDD VSS N8 N6 N4 EN ENB VSS PREB IDAC VBP N0 ms_mgro_stage
XS1 VDD VSS N0 N7 N5 EN ENB VSS PREB IDAC VBP N1 ms_mgro_stage
XS2 VDD VSS N1 N8 N6 EN ENB PRE VDD IDAC VBP N2 ms_mgro_stage
XS3 VDD VSS N2 N0 N7 EN ENB VSS PREB IDAC VBP N3 ms_mgro_stage
XS4 VDD VSS N3 N1 N8 EN ENB PRE VDD IDAC VBP N4 ms_mgro_stage
XS5 VDD VSS N4 N2 N0 EN ENB VSS PREB IDAC VBP N5 ms_mgro_stage
XS6 VDD VSS N5 N3 N1 EN ENB PRE VDD IDAC VBP N6 ms_mgro_stage
XS7 VDD VSS N6 N4 N2 EN ENB VSS PREB IDAC VBP N7 ms_mgro_stage
XS8 VDD VSS N7 N5 N3 EN ENB PRE VDD IDAC VBP N8 ms_mgro_stage

* NODE BUFFERS
XMB0N M0 N0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB0P M0 N0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO0N Q0 M0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO0P Q0 M0 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMB1N M1 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1P M1 N1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO1N Q1 M1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO1P Q1 M1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMB2N M2 N2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2P M2 N2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO2N Q2 M2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO2P Q2 M2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMB3N M3 N3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3P M3 N3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO3N Q3 M3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO3P Q3 M3 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMB4N M4 N4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB4P M4 N4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO4N Q4 M4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO4P Q4 M4 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMB5N M5 N5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB5P M5 N5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO5N Q5 M5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO5P Q5 M5 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMB6N M6 N6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB6P M6 N6 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO6N Q6 M6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO6P Q6 M6 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMB7N M7 N7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB7P M7 N7 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO7N Q7 M7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO7P Q7 M7 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMB8N M8 N8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB8P M8 N8 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO8N Q8 M8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO8P Q8 M8 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends
