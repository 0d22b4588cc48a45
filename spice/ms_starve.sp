.subckt ms_starve VDD VSS IDAC PU VBP

* IDAC DIODE
* The footers of the ring mirror this at 0.8 of IDAC.
XMDN IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PU FILTER
* The bias block ignores a PU low pulse shorter than about 3 ns and keeps PUD high, so the sleep
* devices here take PU through a 10 ns RC. Driven from PU directly, a 2 ns pulse lifted VBP by
* 120 to 190 mV for 16 to 20 ns.
XRPF PU PF VSS sky130_fd_pr__res_high_po w=0.35 l=108                                          $ 108 kohm
XMPF VSS PF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=3 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ 95 fF, 10 ns with XRPF

* REFERENCE
* VDD/2 for the amplifier, open in sleep
XR1 VDD VREF VSS sky130_fd_pr__res_high_po w=0.35 l=394                                         $ 396 kohm, 2.3 uA at 1.8 V
XR2 VREF RB VSS sky130_fd_pr__res_high_po w=0.35 l=394
XMSW RB PF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 7 mV at ss_cold, as XMST

* X TERMINATION
* A second VDD/2 divider loads X with 10 kohm, which puts the pole at X well above the loop's
* crossing. No current flows from it into X while X sits at VREF.
XR3 VDD X VSS sky130_fd_pr__res_high_po w=0.35 l=20                                             $ 20 kohm, 45 uA at 1.8 V
XR4 X RT VSS sky130_fd_pr__res_high_po w=0.35 l=20
XMST RT PF VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58           $ 7 mV at ss_cold

* REPLICA STAGE
* One ms_mgro_stage with all three branches switched on. Its footers are 7/6 of a ring footer, so
* the loop gives the ring headers 7/6 of the footer current, which the stage needs for equal states.
XRHA RHA VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=14 L=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
XRPA RPU VSS RHA VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRHB RHB VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=14 L=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
XRPB RPU VSS RHB VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRHC RHC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=14 L=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
XRPC RPU VSS RHC VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRPE X VSS RPU VDD sky130_fd_pr__pfet_01v8 W=18 L=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
XRNE X VDD RPD VSS sky130_fd_pr__nfet_01v8 W=9 L=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRNA RPD VDD RFA VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRFA RFA IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=3.73 L=0.5 ad=1.082 as=1.082 pd=8.04 ps=8.04
XRNB RPD VDD RFB VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRFB RFB IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=3.73 L=0.5 ad=1.082 as=1.082 pd=8.04 ps=8.04
XRNC RPD VDD RFC VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRFC RFC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=3.73 L=0.5 ad=1.082 as=1.082 pd=8.04 ps=8.04

* AMPLIFIER
* X above VREF means the headers are too strong, so VBP rises.
XM1 D1 X TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ gm/ID 17 at 8 uA, tail 0.17 V up at ss_cold, code 31
XM2 VBP VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ standard Vt: offset under 8 mV, 11 mV or more with lvt
XM4 VBP D1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 TAIL IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ IDAC/4, 16 uA at code 8

* START-UP PULL-DOWN
* VBP leaves sleep at VDD, and with the tail alone it settled 177 ns after PU at ss_cold, code 31.
* While X is more than about 0.2 V below VREF (headers far too weak) XMKS lets KQ rise and XMKD
* pulls VBP down. The freeze and preset kicks dip X by 100 mV at most.
XMKB KQ RB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ 0.8 to 2.2 uA, off in sleep with RB at VDD
XMKS KQ X VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ trips at X = 0.63 V, 0.17 V under VREF at ss_cold
XMKD VBP KQ VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ 0.3 to 0.5 mA

* SLEEP AND DECOUPLING
XMSL VBP PF VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ weak, so a PF dip barely moves VBP
XMC VDD VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58        $ 1.3 pF at tt, keeps the preset kick within 1% of VBP

* ESTIMATED WIRE
CWX X VSS 22f
CWR VREF VSS 8f
.ends
