.subckt ms_starve VDD VSS IDAC PU VBP

* IDAC DIODE
* The footers of the ring mirror this at 0.8 of IDAC.
XMDN IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REFERENCE
* VDD/2 from two equal poly resistors, open in sleep
XR1 VDD VREF VSS sky130_fd_pr__res_high_po w=0.35 l=108
XR2 VREF RB VSS sky130_fd_pr__res_high_po w=0.35 l=108
XMSW RB PU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REPLICA STAGE
* One ms_mgro_stage with all three branches switched on. Its footers are 7/6 of a ring footer, so
* the loop gives the ring headers 7/6 of the footer current, which the stage needs for equal states.
XRHA RHA VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=14 L=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
XRPA RPU VSS RHA VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRHB RHB VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=14 L=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
XRPB RPU VSS RHB VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRHC RHC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=14 L=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
XRPC RPU VSS RHC VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRPE X VSS RPU VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRNE X VDD RPD VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRNA RPD VDD RFA VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRFA RFA IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=3.73 L=0.5 ad=1.082 as=1.082 pd=8.04 ps=8.04
XRNB RPD VDD RFB VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRFB RFB IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=3.73 L=0.5 ad=1.082 as=1.082 pd=8.04 ps=8.04
XRNC RPD VDD RFC VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRFC RFC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=3.73 L=0.5 ad=1.082 as=1.082 pd=8.04 ps=8.04

* AMPLIFIER
* X above VREF means the headers are too strong, so VBP rises.
XM1 D1 X TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 VBP VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 VBP D1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 TAIL IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SLEEP AND DECOUPLING
XMSL VBP PU VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC VDD VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ESTIMATED WIRE
CWX X VSS 2f
CWR VREF VSS 2f
.ends
