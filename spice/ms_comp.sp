.subckt ms_comp VDD VSS OP ON NB PU START

* OTA
* CO falls when OP rises, so the sleep clamp can hold CO at VDD. A clamp to VSS would pull
* current through the pair, whose gates sit at VDD while the preamp is off.
XM1 CO OP SRC VSS sky130_fd_pr__nfet_01v8_lvt W=7.35 L=0.5 ad=2.131 as=2.131 pd=15.28 ps=15.28   $ gm/ID 14 at 30 uA
XM2 MIR ON SRC VSS sky130_fd_pr__nfet_01v8_lvt W=7.35 L=0.5 ad=2.131 as=2.131 pd=15.28 ps=15.28
XM3 SRC NB VSS VSS sky130_fd_pr__nfet_01v8 W=10.75 L=0.5 ad=3.117 as=3.117 pd=22.08 ps=22.08      $ 3 x the bias diode, 60 uA
XM4 MIR MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.55 L=0.5 ad=1.61 as=1.61 pd=11.68 ps=11.68      $ gm/ID 6, small mirror pole
XM5 CO MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.55 L=0.5 ad=1.61 as=1.61 pd=11.68 ps=11.68

* OUTPUT CLAMP
XM6 CO PU VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ outruns the 60 uA tail

* BUFFER
* The first stage has an LVT pull-up so that it trips near VDD - |VTP|. CO only falls to about
* 0.5 V below the OTA input, which is 1.5 V at ff_hot, and an ordinary inverter would not see it low.
XM7 N1 CO VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58          $ L=0.5 holds its sleep leakage near 60 nA at ff_hot
XM8 N1 CO VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM9 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XM10 N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM11 START N2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ drives 7 fF, L=0.35 against sleep leakage
XM12 START N2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE
CMIR MIR VSS 2f
CCO CO VSS 2f
CN1 N1 VSS 1f
CN2 N2 VSS 1f
CSRC SRC VSS 2f
.ends
