.subckt ms_stop_delay VDD VSS STOP PU STOP_LATE STOP_CAP

* SLEEP GATE
* STOP is gated with PU ahead of the chain, because the chain toggling at 6.25 MHz in sleep
* would draw a large part of the sleep budget.
XGATE STOP PU VSS VSS VDD VDD s0 sky130_fd_sc_hd__and2_1

* DELAY CHAIN
* 18 clkdlybuf4s50_1 and the gates give 5.1 ns at ff, 1.98 V, about 2.4 trimmed ring periods,
* and 7.2 ns at tt, with the kit's plain cell netlists, which carry no junction areas or cell
* parasitics. The extracted cells run longer, which shortens the longest interval in range.
* clkdlybuf4s50 is used because the L = 0.5 hvt PMOS of dlygate4sd3 has a model bin that ngspice
* rejects at ss.
XD1 s0 VSS VSS VDD VDD s1 sky130_fd_sc_hd__clkdlybuf4s50_1
XD2 s1 VSS VSS VDD VDD s2 sky130_fd_sc_hd__clkdlybuf4s50_1
XD3 s2 VSS VSS VDD VDD s3 sky130_fd_sc_hd__clkdlybuf4s50_1
XD4 s3 VSS VSS VDD VDD s4 sky130_fd_sc_hd__clkdlybuf4s50_1
XD5 s4 VSS VSS VDD VDD s5 sky130_fd_sc_hd__clkdlybuf4s50_1
XD6 s5 VSS VSS VDD VDD s6 sky130_fd_sc_hd__clkdlybuf4s50_1
XD7 s6 VSS VSS VDD VDD s7 sky130_fd_sc_hd__clkdlybuf4s50_1
XD8 s7 VSS VSS VDD VDD s8 sky130_fd_sc_hd__clkdlybuf4s50_1
XD9 s8 VSS VSS VDD VDD s9 sky130_fd_sc_hd__clkdlybuf4s50_1
XD10 s9 VSS VSS VDD VDD s10 sky130_fd_sc_hd__clkdlybuf4s50_1
XD11 s10 VSS VSS VDD VDD s11 sky130_fd_sc_hd__clkdlybuf4s50_1
XD12 s11 VSS VSS VDD VDD s12 sky130_fd_sc_hd__clkdlybuf4s50_1
XD13 s12 VSS VSS VDD VDD s13 sky130_fd_sc_hd__clkdlybuf4s50_1
XD14 s13 VSS VSS VDD VDD s14 sky130_fd_sc_hd__clkdlybuf4s50_1
XD15 s14 VSS VSS VDD VDD s15 sky130_fd_sc_hd__clkdlybuf4s50_1
XD16 s15 VSS VSS VDD VDD s16 sky130_fd_sc_hd__clkdlybuf4s50_1
XD17 s16 VSS VSS VDD VDD s17 sky130_fd_sc_hd__clkdlybuf4s50_1
XD18 s17 VSS VSS VDD VDD s18 sky130_fd_sc_hd__clkdlybuf4s50_1
XOUT s18 VSS VSS VDD VDD STOP_LATE sky130_fd_sc_hd__buf_1

* CAPTURE TAP
* Ten more stages, 4 ns at tt with the plain cell netlists and longer with the extracted cells,
* for the ripple counter and the decoder to settle before the capture.
XD19 s18 VSS VSS VDD VDD s19 sky130_fd_sc_hd__clkdlybuf4s50_1
XD20 s19 VSS VSS VDD VDD s20 sky130_fd_sc_hd__clkdlybuf4s50_1
XD21 s20 VSS VSS VDD VDD s21 sky130_fd_sc_hd__clkdlybuf4s50_1
XD22 s21 VSS VSS VDD VDD s22 sky130_fd_sc_hd__clkdlybuf4s50_1
XD23 s22 VSS VSS VDD VDD s23 sky130_fd_sc_hd__clkdlybuf4s50_1
XD24 s23 VSS VSS VDD VDD s24 sky130_fd_sc_hd__clkdlybuf4s50_1
XD25 s24 VSS VSS VDD VDD s25 sky130_fd_sc_hd__clkdlybuf4s50_1
XD26 s25 VSS VSS VDD VDD s26 sky130_fd_sc_hd__clkdlybuf4s50_1
XD27 s26 VSS VSS VDD VDD s27 sky130_fd_sc_hd__clkdlybuf4s50_1
XD28 s27 VSS VSS VDD VDD s28 sky130_fd_sc_hd__clkdlybuf4s50_1
XCAP s28 VSS VSS VDD VDD STOP_CAP sky130_fd_sc_hd__buf_1

* ESTIMATED WIRE
* Abutted cells in one row, 1 fF a link
CW0 s0 VSS 1f
CW1 s1 VSS 1f
CW2 s2 VSS 1f
CW3 s3 VSS 1f
CW4 s4 VSS 1f
CW5 s5 VSS 1f
CW6 s6 VSS 1f
CW7 s7 VSS 1f
CW8 s8 VSS 1f
CW9 s9 VSS 1f
CW10 s10 VSS 1f
CW11 s11 VSS 1f
CW12 s12 VSS 1f
CW13 s13 VSS 1f
CW14 s14 VSS 1f
CW15 s15 VSS 1f
CW16 s16 VSS 1f
CW17 s17 VSS 1f
CW18 s18 VSS 1f
CW19 s19 VSS 1f
CW20 s20 VSS 1f
CW21 s21 VSS 1f
CW22 s22 VSS 1f
CW23 s23 VSS 1f
CW24 s24 VSS 1f
CW25 s25 VSS 1f
CW26 s26 VSS 1f
CW27 s27 VSS 1f
CW28 s28 VSS 1f
.ends
