Design review
=============

The plan was read by reviewers with no part in it, who had only the requirement and the plan.
They worked concrete cases through it and reported faults they could show. A second reading of
the plan added S1 to S3. Every fix below is in the design. The last column names the test or run
that covers each finding now, or says that nothing covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Sleep at any corner with the tile's 20 uA IREF sink still on. A sleep switch on the IREF
       diode's gate line pulls the pin to VDD, so IDD is at least 20 uA against 2 uA.
     - blocks sleep_current
     - Series switch between IREF and the diode, pin clamped to VSS in sleep
     - sleep bench at every corner, 70 C, with a transistor 20 uA sink left on
   * - R2
     - The logic in d_cosim draws no supply current, while STOP keeps clocking about 20 flops in
       sleep (4.5 to 7 uA).
     - blocks sleep_current
     - STOP and the ring clock gated by PU inside the logic. Sleep and power decks hold the
       synthesised gate netlist as kit cell SPICE with STOP running
     - sleep and power benches
   * - R3
     - EN set by START's level. With RbCc = 400 ns START stays high across STOP falling, so EN
       sets at once in the next window and that window's own START is lost.
     - breaks function
     - EN is a flop clocked by START rising, D = ARMED, cleared while STOP is high.
       Rb 10 to 20 kohm (RbCc 20 to 40 ns)
     - logic bench, and channel windows 13 and 14 (START held across STOP falling), 1 (two
       pulses in one window) and consecutive windows throughout
   * - R4
     - Re-arm inside the live window. A START 0.3 ns after STOP falls runs the ring from the last
       frozen state or a half-cleared counter.
     - breaks function
     - Clear and preset held from capture until EN rises. ARMED only when the ring shows the
       preset pattern and the count is zero
     - channel_corners windows 5 to 7 (START at STOP falling + 0.2, 0.5, 2 ns), channel window 5
       (3 ns interval after a freeze at fine 10)
   * - R5
     - STOP at 10 MHz limits intervals to 90 ns. Codes 751 to 1151, counter bit 5 and OVF are
       never exercised.
     - breaks function
     - Benches use STOP at 6.25 MHz with 10 ns high. Intervals 2 to 130 ns, carries 31 to 32 and
       62 to 63, 145 ns reading OVF and 1151
     - channel bench at tt (windows 6 to 8, 11, 12 and 15), logic bench
   * - R6
     - Preamp with pfet_01v8 diode loads at ss_cold leaves OP/ON near 0.31 V, while the LVT OTA
       needs about 0.73 V.
     - blocks disc rows, channel_corners
     - pfet_01v8_lvt diode loads. The sizing script prints the headroom at ss_cold and ff_hot,
       and benches print the least VDS - VDSAT
     - disc and offset benches at ss_cold, headroom_mv figure
   * - R7
     - The offset budget assumed gain 4, but gain is 3 at ss_cold, and a 30-sample sigma carries
       about 13% sampling error.
     - blocks disc_offset_sigma
     - Budget at gain 3 to 3.5 mV
     - offset row (30 samples) and an offset run at ss_cold while designing
   * - R8
     - An offset bench that ramps FT reads through the RbCc high-pass and scales the offset.
     - blocks disc_offset_sigma
     - FT at rest, VTH swept slowly up and down about VCM, mean trip point
     - offset bench, tests/test_offset_bench.py (planted 5 mV source reads 5.0 +- 0.2 mV, a
       sweep with no trip prints nan)
   * - R9
     - A plain 5-bit binary search ends on one side of the target, 2.6% + 0.5% high near code 5.
     - blocks lsb_trimmed
     - After the search, time codes c and c+1 and keep the nearer
     - tests/test_trim.py (target 0.9 of a step from c, both directions), trim bench
   * - R10
     - One DAC step (2.3% near code 12) is wider than the 2% model window.
     - blocks model_lsb_match
     - model_match evaluates the model at the transistors' code and prints its own code
     - not covered yet: the model is not built (signoff/pending)
   * - R11
     - Wake-up. PB_DAC slews from VDD with only 20 uA and the preamp kicks INP, which decays with
       RbCc = 400 ns.
     - blocks wakeup_error
     - PB_DAC from a 1:5 branch, RbCc 20 to 40 ns, INP never clamped in sleep
     - wakeup bench at every corner, printing inp_kick_mv and pbdac_error_mv at PU + 100 ns
   * - R12
     - CI time of the repeated trim searches.
     - costs the 30-minute aim
     - One ngspice session per search with alterparam, MSB timed rise to fall
     - per-bench CPU time of the CI run in the README
   * - S1
     - A conversion cut off by sleep survives it. EN is still 1 when PU rises, the ring runs from
       the old count, the real START is ignored and the window reads OVF 1151.
     - breaks function
     - PU low clears EN, ARMED, the count, the toggle flop and the HIT and OVF flags
       asynchronously
     - logic bench (sleep in the middle of a conversion), wakeup bench (PU falls at 260 ns with
       EN set)
   * - S2
     - The binding LSB row can pass on the schematic ring while the extracted ring, 50% slower,
       cannot reach 120 ps at code 31.
     - blocks lsb_trimmed
     - The drawn core's own row will be the full trim search on the extracted netlist at 27 C at
       every corner, limits 116.4 to 123.6 ps, and the trim bench will use that netlist
     - not covered yet: ms_tdc_core is not drawn (signoff/pending)
   * - S3
     - START is live while the front end wakes. A false START at 20 ns sets EN and the real
       START at 100 ns is lost, unless a STOP happens to clear it.
     - breaks function
     - The bias block makes PUD, a PU delayed until the bias has settled. PUD holds the
       comparator's output clamp and blocks ARMED
     - wakeup bench, which reads any START or EN rise before the intended pulse as a full-scale
       error, and the logic bench (false START before PUD)

Review of the changed plan
--------------------------

The changes listed in doc/plan_changes.md were read by a reviewer with no part in them, who worked
cases in schematic decks of its own. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The ring's start depends on its history. At tt, code 10, the tenth Q0 rise after EN came
       192.1 to 196.9 LSB after it over four starts (from DC, after holds of 11 and 149 ns, after
       freezes at 31 and 58 ns), because the floating branch nodes kick VBP (0.49 V to 0.63 V) and
       IDAC (up to 90 mV) by a charge that the earlier state sets. The spread was 2.2 LSB at
       ff_hot. 20 pF of bypass on both lines brought it to 0.35 LSB but moved the LSB to 136 ps.
     - blocks channel_tt, channel_corners
     - The ring stays enabled while it is preset, so no branch node floats during the wait.
       The freeze between STOP rising and the capture still floats them for 10 ns.
     - channel bench at tt and channel_corners (not met yet, signoff/pending). The reviewer's
       four-start ring deck is not in the project yet.
   * - C2
     - The PB_DAC sink (ms_bias XM15) is in triode at 1.62 V. At ss_cold PB_DAC sits at 88 mV
       against a VDSAT of 151 mV, the branch carries 72.7 uA instead of 100 uA, and IDAC moves
       2.4% per 10 mV of supply.
     - costs margin on lsb_trimmed and lsb_drift
     - DAC unit of W = 2.4 um, L = 1.6 um (VDSAT about 0.18 V), and a PB_DAC diode of 62
       copies of it, so PB_DAC sits about 0.3 V higher and the sink stays in saturation
     - trim bench at ss_cold (code 12, where it was 30)
   * - C3
     - A 0.5 to 1.5 ns low pulse on PU collapses NB_PRE and IDAC but does not reset the PUD timer,
       so PUD returns 0.25 ns after PU, ARMED is true at once, and an FT pulse within about 30 ns
       converts with a code off by up to a factor of two.
     - breaks function on a PU glitch (no row covers it)
     - PU is deglitched where it enters the bias block, and the sleep switches act only once the
       timer has been emptied, so a pulse that reaches the bias has also reset PUD's timer
     - pu_glitch bench at every corner (row pu_glitch)
   * - C4
     - One trim search takes 1085 to 1371 s of CPU against the plan's 3 minutes, so the 30-minute
       CI aim cannot hold with trim and drift at every corner.
     - costs the 30-minute aim
     - Fewer codes a search or shorter transients, not done yet
     - per-bench CPU time of the CI run in the README

The reviewer also found the wording of doc/plan_changes.md wrong on arming after wake-up (the
channel arms as soon as PUD rises while STOP is low, not at the next STOP falling edge), which is
corrected there, and checked as sound: PUD rising 52.6 to 73.8 ns after PU over 16 process, supply,
temperature and resistor combinations with IDAC already within 0.03%, no START movement when the
clamp releases, no timer current in sleep, the clear by PU during a capture or re-arm, and the
coarse-correction rule.

Review of the first cut
-----------------------

The channel of the first cut was run again and read as waveforms (the channel bench at tt, a copy
of it saving the ring controls and bias lines, and the ring bench at each corner's trimmed code).
Its findings, with what covers each now:

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The ring start is repeatable but not clean: the first Q0 rise comes 1.01 LSB late and the
       second 0.30 LSB late, so runs of 1.4 and 2.4 ns read 1.7 and 2.0 LSB low and tilt the
       end-point line.
     - blocks channel_tt
     - The ring is frozen and captured on STOP_LATE, STOP delayed by ms_stop_delay, so that every
       run lasts at least about 2.4 ring periods and the start transient is a fixed offset
     - channel bench at tt, windows 16 to 19 (intervals of 0.5 to 4 ns) and 0, 5 and 13
   * - V2
     - Conversions of 9 ns and longer spread from -1.01 to +0.98 LSB around the ring's own line.
       The freeze is soft: ring nodes go on moving after EN falls.
     - blocks channel_tt, dnl
     - Enable devices moved next to Y, so that EN low cuts Y from the branch nodes
     - make ring-sweep (tt, recorded in doc/design_notes.md), channel bench at tt
   * - V3
     - The freeze and the preset kick the starve bias, so a START soon after the preset starts
       the ring 4 to 12 LSB late.
     - blocks channel_corners
     - The capture and the preset come on STOP_CAP, a second tap of the STOP delay, while the
       window opens on STOP_LATE falling, so the ring is preset for 3.5 to 6 ns before a START
       can arm it (doc/plan_changes.md)
     - channel_corners, STARTs at STOP falling + 0.2, 2 and 5 ns (no HIT) and + 10, 12 and
       17 ns (just after the window opens) at every corner
   * - V4
     - The DAC unit needs 1.59 V of VSG, so the PB_DAC sink leaves saturation at ss_cold (C2).
     - costs lsb_trimmed and lsb_drift margin
     - As C2. The trim bench prints the LSB's supply sensitivity at the code it finds
     - trim bench at ss_cold (code 12, where it was 30), figure lsb_supply_pct_per_10mv at each
       corner
   * - V5
     - State widths alternate 116/124 ps at tt, 71/171 ps at ss_cold and 146/96 ps at ff_hot.
     - costs dnl margin
     - not fixed yet. The widest state is 8.3% off the mean at tt, 32.9% at ss_cold and 37.6% at
       ff_hot, and 18.2% to 46.5% over 10 mismatch seeds at tt (ring bench, schematic, code 8).
       On the extracted core the states alternate 65/180 ps at tt (scratch deck, code 31), and
       source and branch sizing does not cure it (doc/design_notes.md, Drawn core)
     - ring bench, rows ring_state_spread and ring_state_mismatch (both on signoff/pending)
   * - V6
     - Any XSPICE device forces trtol = 1, and the trim searches took 378 of 527 CPU minutes.
     - blocks the CI budget
     - The trim and drift benches time MSB from the counter's kit cells with no XSPICE device,
       one ngspice session a search. The d_cosim view gates the phase copies of the ring ahead
       of the bridges
     - CPU table in the README
   * - V7
     - A narrow FT lobe can be stepped over, and the readout counted the empty window as right.
     - hides failures in the channel benches
     - The readout checks that every placed pulse crosses on FT within 0.5 ns of its place
     - channel and channel_corners benches, tests/test_conversions.py

Review of the delayed freeze
----------------------------

The freeze and capture on STOP_LATE (doc/plan_changes.md) was read by a reviewer with no part in
it, who worked cases in the RTL bench, in scratch Icarus benches and in decks of the delay chain
alone. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With a delay longer than the 10 ns STOP high phase (12.55 ns at tt, 1.62 V), STOP and
       STOP_LATE are both low for 2.55 ns after STOP falls while re-arm stands. A START at
       331 ns converted 1.55 ns of ring into the window that closed at 320 ns.
     - breaks function
     - A window-closed flag, set by STOP rising and cleared by the capture, holds ARMED low
     - logic bench run with a 12.73 ns delay (case "start between STOP falling and the
       capture"), which fails with the flag removed
   * - F2
     - The first chain of dlygate4sd3_1 uses an L = 0.5 hvt PMOS whose ss model bin ngspice
       rejects. With the check off, the ss delays were shorter than tt, against twice tt in the
       kit's Liberty.
     - blocks the ss_cold rows that hold the chain
     - Chain of 18 clkdlybuf4s50_1, whose devices pass the model check at every corner
     - a deck of the chain alone with the model check on (doc/design_notes.md), and every ss_cold
       run that holds the logic
   * - F3
     - The readout expected a HIT from an FT pulse 0.5 ns before STOP rose, whose START reaches
       the logic after STOP rises.
     - blocks channel_tt
     - The readout judges the HIT from the START edge, with a 0.2 ns band around STOP rising
     - tests/test_conversions.py, channel window 16
   * - F4
     - V3 is no longer covered: every START in channel_corners falls before the capture.
     - hides a channel_corners failure
     - STARTs at STOP falling + 10, 12 and 17 ns, 3.9 to 10.9 ns after the window opens at tt
     - channel_corners at every corner
   * - F5
     - A 130 ns interval overflowed at tt with the first chain (9.5 ns), the carry windows
       missed their carries by the FT-to-START delay, and the dead time was not stated.
     - documentation
     - A 7.2 ns chain at tt, carry windows placed from the measured offset, the range and dead
       time stated in the README and doc/plan_changes.md
     - channel bench at tt, windows 6 to 8, 11 and 12

Review of the counter clock hold
--------------------------------

The latch on the counter copy of Q0 (doc/plan_changes.md) was read by a reviewer with no part in
it, who ran the RTL bench, the synthesised netlist with the kit's Verilog models, and scratch
benches with delays between the logic and the behavioural ring. It found no fault in the latch's
behaviour in any mode. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The latch closes before the ring stops, and the project's ring model stops on the same
       event, so the lead is never tested. In a scratch bench every code was right with leads up
       to 605 ps and 24 of 288 were 18 codes low at 700 ps (freezes at fine 5 and 14). The
       synthesised logic on the extracted core fails at tt and ss_cold, reading one coarse count
       low.
     - breaks conversions at tt and ss_cold
     - not fixed. The RTL bench still lacks a ring model with EN and Q0_COUNT delays of about
       300 ps, swept over all 18 states
     - fails at transistor level, and no CI bench sees it (signoff/pending)
   * - G2
     - The pending list and the design notes disagreed about whether the creep was fixed, and no
       transistor run with the latch was recorded.
     - documentation
     - Both now name the CI run with the latch (channel_corners at ff_hot, window 0 reads 62)
     - doc/design_notes.md, signoff/pending

Review of the capture tap and the drawn core
--------------------------------------------

The capture on STOP_CAP, the low-VSG DAC unit and the doubled ring currents (doc/plan_changes.md)
were read by a reviewer with no part in them, who ran the RTL bench, scratch Icarus benches with
short STOP high phases and resets at the capture, the synthesised logic with the delay chain at
ss_cold, DC decks of a stage and the bias, and the trim and power benches on the extracted core.
Its findings:

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - With a STOP high phase shorter than the capture tap, STOP_LATE falls before STOP_CAP
       rises, a START in that gap arms, and the capture reads the running ring. With a 2 ns high
       phase at tt an empty window read HIT 1, CODE 1 and the real conversion was lost.
     - breaks function for short STOP high phases
     - A capture-pending flag, set by STOP rising and cleared by STOP_CAP rising, keeps the
       window closed until the capture
     - make logic-bench (third build, 2 ns high phase, case "start after STOP_LATE falls,
       before the capture"; it fails without the flag)
   * - H2
     - The trim failed at ss_cold on the extracted core: 148.0 ps at code 31, because the
       doubled ring was no longer current-starved at 1.62 V.
     - blocks lsb_trimmed and core_lsb_trimmed at ss_cold
     - not fixed. Three resizings for the drawn node load failed (doc/design_notes.md, Drawn
       core), so the channel stays on the DAC and ring schematics and the drawn core carries
       their sizes until its node wire comes down
     - row core_lsb_trimmed of the ms_tdc_core configuration (signoff/pending)
   * - H3
     - A W = 3 um DAC unit mirrored from W = 1.5 um diode units carried 0.76 to 0.79 of the
       planned current, because the threshold differs with width.
     - costs trim range
     - The PB_DAC diode is 62 copies of the DAC's own unit (W = 2.4 um, L = 1.6 um)
     - trim bench (codes 8, 12 and 9 at tt, ss_cold and ff_hot)
   * - H4
     - The preset devices were not scaled with the branch currents. At ss_cold, code 31, the
       node preset high against three pull-down branches sat at 0.919 V, 117 mV above the node
       buffer's trip.
     - costs arming margin
     - The doubled currents were withdrawn with H2, and with the first sizes the node holds
       1.285 V at ss_cold, code 31 (the reviewer's DC deck)
     - wakeup and channel benches (a lost preset pattern never arms)
   * - H5
     - The power, channel, channel_corners, wakeup and sleep benches still held code 10 after the
       trim code at tt moved.
     - bench error
     - Every deck holds code 8, the code that the trim bench finds at tt (120.10 ps, schematic)
     - the decks' code parameter, with its source named beside it

The reviewer also measured the decoder settling at ss_cold: the code was valid 5.12 ns after
STOP_LATE rose, 0.32 ns ahead of the capture with the eight-cell tap. The tap now has ten cells.
This holds only where the count and the phase agree. Where the counter latch misses a Q0 edge
(G1), the decoder was still settling at tt and at ss_cold when STOP_CAP loaded CODE.
It checked as sound: PU or RST_N low at the capture and during the preset, a START exactly at
STOP_CAP rising, the PB_DAC sink's headroom (0.274 V at ss_cold) and the DAC units' headroom.

Review of the pseudo-differential ring
--------------------------------------

The pseudo-differential ring proposed in doc/plan_changes.md was read by a reviewer with no part
in it, who ran scratch decks of two coupled schematic rings with 30 fF added to each node (not in
the repository). This model runs slower than the extracted core (142.1 against 122.63 ps at tt,
code 31, one ring), and the reviewer scaled by that where it mattered. The proposal is not built,
so no test covers these rows yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The trim does not reach 123.6 ps at ss. At 1.62 V, 27 C, code 31 the coupled pair ran
       208.6 ps with the present unit current and 164.5 ps with twice that (about 151 ps scaled
       to the extracted core). Twice the current sped ss up only 1.27 times, against 1.49 at tt.
     - blocks core_lsb_trimmed and lsb_trimmed
     - none by current alone. The node load must come down first
     - not built
   * - P2
     - The pair latches barely regenerate at ss_cold. A pair frozen 0.29 V apart took 4.96 ns
       to pass 0.8 VDD and one frozen 32 mV apart near 0.58 V did not resolve in 11.9 ns,
       against about 1.4 ns left before the capture. Such pairs are read through RA's own
       buffers, whose states come in swapped pairs of 28 to 300 ps at ss_cold.
     - blocks ring_state_spread and the DNL gain
     - a switched-tail latch or sense stage per pair, enabled after EN falls
     - not built
   * - P3
     - Active power. The DAC and rings drew 560 uA at tt, code 8 today (1.01 mW of the 2.10 mW
       row) and 1979 to 2162 uA for the coupled pair at twice the current, codes 20 and 31, so
       the row would read 4.65 to 4.98 mW against 3.6 mW.
     - blocks active_power
     - none within this topology at 120 ps on the drawn load
     - not built
   * - P4
     - CI time. 50 ns of the coupled pair at tt took 31.1 and 41.5 CPU seconds (once and twice
       the current) against 9.8 s for one ring, so the ring-bound benches (91.5 CPU minutes in
       the last CI run) would grow to about 290 to 380 minutes.
     - blocks the CI budget
     - none estimated
     - not built
   * - P5
     - The counter's Q0 lags the differential boundary by 1.49, 2.06 and 2.18 LSB at the buffer
       output (tt, ss at 27 C, ss_cold), not a fraction of a state, and the lag adds to the
       counter latch's lead (G1).
     - costs margin
     - correction windows derived with the lag, or a counter clocked from a differential read
       of pair 0
     - not built
   * - P6
     - With twice the current the node preset high against three branches held 0.985 V at
       ss_cold, code 31, against 1.319 V today (H4 again).
     - costs arming margin
     - preset devices scaled with the DAC current
     - not built
   * - P7
     - The ring bench reads Q, which stays single-ended on RA, so the ring rows would judge the
       wrong boundaries (81.8% at tt with the proposal).
     - documentation
     - state widths judged in the code domain, by a freeze sweep read at the capture delay
     - not built

The reviewer also checked as sound: ten mismatch seeds at tt, code 31 (differential widths
within 4.1% to 7.5% of their mean, LSB 120.7 to 127.9 ps), start-up from the preset into 18
ordered antiphase states at every corner and at codes 0 and 31, and the bottom of the trim range
at ff. Sleep current, wake-up, the extracted core, the channel with the logic, latch offset,
decoder timing with a slow pair and the layout were not run.

Review of the drawn core and the corners
----------------------------------------

The landing that closed the corners on the schematic and drew the first core was read again by
a reviewer with no part in it: the extracted core's capacitors, the ring bench on the schematic
at ss, 1.62 V, 27 C with the node wire set to 5, 10 and 15 fF and at ff, 1.98 V, 27 C, decks of
ms_stop_delay alone, and the wakeup, power and trim benches' own code.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Each drawn ring node carried 28.9 to 32.0 fF of wire on full-length tracks, against about
       23 fF of devices.
     - blocks core_lsb_trimmed
     - The folded loop placement, every node over four links. The first drawing with the old
       stage gave 24.3 to 25.1 fF; the drawing with the new stage, whose cells are wider, gives
       28.2 to 28.6 fF, and spice/ms_mgro.sp carries those figures with the node-to-node coupling
     - layout/node_wire.py on `signoff extract signoff/ms_tdc_core.toml` (tests/test_node_wire.py)
   * - W2
     - The old stage reached the 2.16 ns target at ss, 1.62 V, 27 C, code 31 only with less
       than about 12 fF a node.
     - blocks the trim range on the drawn core
     - lvt headers and footers at 0.8 of IDAC, sized for the drawn wire
     - trim bench rows trim_range_slow and trim_range_fast (periods at codes 31 and 0)
   * - W3
     - Away from tt the states came in pairs (22/176 ps at ss, code 31; 259/94 ps at ff, code 0),
       and the ring bench judged code 8 only.
     - blocks dnl
     - Replica-biased starving from a replica stage (ms_starve), and the ring bench judged at
       codes 0, 16 and 31 at every corner, with mismatch at each corner's end of the range
     - rows ring_state_spread, ring_state_mismatch, ring_state_mismatch_slow and
       ring_state_mismatch_fast; the mismatch rows are not met (signoff/pending)
   * - W4
     - lsb_trimmed is the transfer slope, but the trim bench printed the free-running
       period / 18.
     - hides a failure of a binding row
     - The trim bench converts runs of 20 ns and 130 ns at the found code, decodes the frozen
       state and count with the logic's rules, and prints the slope as lsb_ps beside
       lsb_free_ps
     - trim bench; tests/test_trim_slope.py
   * - W5
     - wakeup.error_lsb was the difference of two integer codes.
     - can hide a wakeup_error failure
     - The figure is the START shift against the FT threshold crossing plus the shift of the
       ring's phase at the freeze, in fractions of an LSB (benches/wakeup.py)
     - wakeup bench; tests/test_wakeup.py
   * - W6
     - The power bench never checked HIT, and a channel that never converts still reads about
       1.8 mW.
     - hides a bench failure
     - The bench prints HIT and OVF of both windows and exits non-zero unless both converted
     - power bench; a run with no FT pulse gives no active_mw
   * - W7
     - The freeze delay moves by 9.4 ps/mV at tt and 24.9 ps/mV at ss_cold, and by 5.5 LSB from
       0 C to 70 C at ss, 1.62 V, and nothing stated it.
     - costs margin, documentation
     - `make freeze-offset` converts one interval on the whole channel at VDD +-10 mV and at 0,
       27 and 70 C at each corner; its results are in doc/design_notes.md (Freeze offset)
     - make freeze-offset, outside CI
   * - W8
     - On a fresh machine `make channel` stopped at `import gdstk` and `make check` needed pytest.
     - breaks the README's set-up
     - `make setup` installs the packages pinned in requirements.txt once; `all` depends on it
       and .ci/run calls it
     - the README's two commands in a clean clone (.ci/run)

The same reviewer read the plan change that followed, by arithmetic only:

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - Folded in two rows, the node driven from the end of the long row spans it whole and the
       middle ones about two pitches.
     - costs margin
     - Every node runs over exactly four links, fold links stretched to match; the nine nodes
       came out within 1.3% of each other
     - layout/node_wire.py on the extracted core
   * - X2
     - A third of the node wire is coupling to other ring nodes, so a limit on the sums cannot
       decide the load.
     - the check cannot decide
     - Sums printed as figures only; the schematic keeps the node-to-node coupling, and the
       extracted ring's own rows judge the drawing
     - spice/ms_mgro.sp; the ring rows on the extracted core come with the next landing
   * - X3
     - A supply-starved ring loses its rail at every mode change.
     - breaks function
     - Not built: the headers are starved from a replica loop, and the DAC sees the same load
       in every mode
     - channel_corners STARTs after re-arm, wakeup bench
   * - X4
     - Timing a fixed Q0 rise with the START shift removed would leave the front end's wake-up
       out of the row.
     - contradicts the specification
     - The figure keeps the START shift against the FT crossing (W5)
     - wakeup bench
   * - X5
     - Judging mismatch at tt, code 16 only misses the ends of the range.
     - can block dnl
     - Mismatch rows at tt, code 16, ss_cold, code 31 and ff_hot, code 0
     - rows ring_state_mismatch, ring_state_mismatch_slow, ring_state_mismatch_fast

Review of the replica-biased stage
----------------------------------

The replica-biased stage (doc/plan_changes.md) was read by a reviewer with no part in it, who
had the requirement and the changed plan. It ran the ring bench at the three corners and at
27 C, the ff_hot mismatch row, the sleep bench, `make ring-sweep` at ss_cold and ff_hot at their
trim codes, and scratch decks of the wake-up, a PU glitch, the loop gain and a VBP kick, on the
stage with a first cut of the amplifier (no start-up help, no PU filter, an unterminated
replica output).

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - After sleep VBP came down from VDD on the amplifier's tail alone. At ss_cold, code 11 it
       was 168 mV from its settled level at PU + 100 ns and a 130 ns conversion there read
       14.9 LSB off.
     - blocks wakeup_error at ss_cold
     - A start-up pull-down that drives VBP while X is more than about 0.17 V below VREF. The
       loop settles 54 to 72 ns after PU rises at the three corners, codes 0 and 31
     - row loop_startup (benches/startup.sp); wakeup bench
   * - Y2
     - ms_starve took the raw PU pin. A 2 ns low pulse left PUD high and lifted VBP by 140 mV,
       and a conversion 10 ns later read 1.6 to 1.8 LSB off.
     - breaks function
     - The sleep devices take PU through a 10 ns RC, so pulses that the bias block ignores move
       VBP by at most 0.1 mV
     - startup bench sleep level; pu_glitch bench (PUD). VBP itself is not watched by the
       pu_glitch row
   * - Y3
     - The loop's phase margin was 9.4 degrees at tt, code 0, and a 20 fC kick on VBP rang for
       about 40 ns.
     - blocks the specification's stability demand
     - X terminated by 10 kohm to a second VDD/2 divider, a standard-threshold mirror and a
       1.3 pF decoupling capacitor: 69 to 74 degrees at the three corners, codes 0 and 31
     - row loop_phase_margin (benches/loop.sp)
   * - Y4
     - With the replica's three branches sharing one pair of enables, the loop ran out of
       headroom at ss, 1.62 V from code 24 up (VBP near 0 V, X 150 to 320 mV below VREF).
     - costs margin, documentation
     - Each replica branch has a whole enable of the stage; VBP stays at 0.4 V or more at
       ss_cold, code 31
     - loop bench (X against VREF printed at codes 0 and 31)
   * - Y5
     - ring_state_mismatch_fast: 6 of 10 seeds over 20% at ff_hot, code 0, worst 36.2%.
     - blocks ring_state_mismatch_fast
     - not fixed: the stage's balance drifts with corner and code (doc/design_notes.md,
       Replica-biased stage)
     - row ring_state_mismatch_fast, on signoff/pending
   * - Y6
     - The decoded states alternate away from tt: `make ring-sweep` read DNL of +-0.50 LSB at
       ss_cold, code 11 and +-0.75 LSB at ff_hot, code 12, where frozen nodes moved 131 to
       140 mV and a Q output still crossed 9.18 ns after EN fell. The running widths spread only
       11.5% at ss_cold, code 11.
     - blocks dnl and the model's agreement
     - not fixed. The enables' charge is balanced at tt only, and at ff_hot, 70 C the frozen
       nodes drift on the enables' leakage before the capture
     - review_y6_freeze on signoff/pending; `make ring-sweep` at each corner's trim code
   * - Y7
     - A START 3.5 ns after re-arm at ss_cold, code 11 read -0.27 LSB against one after a long
       idle, with VBP 13 mV low.
     - costs margin
     - The 1.3 pF decoupling brings the preset kick back within 1% of VBP at PRE at ss_cold
     - channel_corners STARTs after re-arm at every corner
   * - Y8
     - The channel-type decks still held code 8, while the stage trims near code 14 at tt.
     - documentation, costs margin
     - Every deck holds the trim bench's code at tt and names its source
     - the decks' code parameter
   * - Y9
     - The pending list and the change's freeze evidence were out of date, and the freeze sweep
       at tt, code 16 spans 1.11 periods.
     - documentation
     - signoff/pending rewritten; the freeze sweeps are run at each corner's trim code
     - signoff/pending, doc/design_notes.md

The reviewer checked as sound: the trim range (1.620 ns at code 31 at ss, 1.62 V, 27 C and
2.989 ns at code 0 at ff, 1.98 V, 27 C), sleep current (1.107 uA at ff_hot, 70 C), the loop's
start-up at tt and ss_cold with no stuck state, the wake-up at tt, code 11 (0.02 LSB), the kicks
at ff_hot, code 12 (0.04 LSB), ring_state_spread at the three corners, and the active power by
arithmetic (about 3.25 mW). It did not run the power, wakeup, channel, channel_corners, trim and
drift benches, the tt and ss_cold mismatch rows, the extracted core, the freeze sweep at tt or
the logic.

Review of the lvt enable and the code-independent replica current
------------------------------------------------------------------

Attempt 2 of doc/design_notes.md (Balance over corners and codes) was read by a reviewer with no
part in it, who had the requirement and the change as a plan text. It ran the ring, loop,
startup and sleep benches at the three corners, the ring bench at tt_rc_low, tt_rc_high and two
scratch corners that cross the resistor corner with ss_cold and ff_hot, 5 mismatch seeds at
ss_cold, code 31 and at ff_hot, code 0 and at ff_hot with the resistors high,
benches/ring_sweep.py at tt, code 16 and cut to 16 steps at ss_cold and ff_hot, and operating
points of the replica, all on the schematic. The change was not merged, so no row of main covers
these findings; the last column names the run that shows each.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - The lvt PMOS enable lifted every frozen node by 180 to 192 mV at tt, code 16, and the freeze
       sweep decoded only even fine codes (DNL -1.00 to +1.00 LSB, 8 steps out of order); 214 to
       224 mV at ss_cold, code 31 and 378 to 383 mV at ff_hot, code 17. With the standard enables
       of W 6 and W 3 the nodes moved 54 to 62 mV.
     - blocks dnl
     - The slow ENB edge behind a buf_2 cell let the pull-up run on after the freeze. With buf_8
       drivers the same stage moved its frozen nodes 15 to 19 mV (design notes, attempt 4). The
       change was not merged; main drives EN and ENB with buf_8 cells
     - `python3 benches/ring_sweep.py --corner C --code N` (`make ring-sweep`)
   * - Z2
     - loop_startup read 182.4 ns at ss_cold (code 31), against at most 80 ns.
     - blocks loop_startup
     - Attempt 3 (wider headers, footers at 0.75 of IDAC, amplifier tail doubled) read 63.2 to
       67.2 ns; not merged
     - `signoff sim signoff/merit_stamp.toml startup --corner ss_cold` on the change
   * - Z3
     - At ss_cold, code 31 the replica's header sat at 79 mV of VSD against a VDSAT of 536 mV,
       VBP at 0.371 V, and the loop's DC gain fell to 23.6 dB with unity gain at 3.0 MHz. The X
       termination fell from 10 to 6.5 kohm.
     - cause of Z2
     - As Z2
     - loop bench at ss_cold; operating point of the replica
   * - Z4
     - The subtracted current follows VDD over the res_high_po sheet resistance, so the balance
       follows the resistor corner, which the locked corners pair with the MOS corner one way
       only: even/odd 0.920 at tt_rc_low, 1.092 at tt_rc_high and 1.172 at ff_hot with the
       resistors high (12.4% spread); 5 seeds there read 14.8% to 17.2%. The ring period also
       moved with the resistor (3.227 to 3.338 ns at tt, code 0).
     - costs margin on ring_state_spread and ring_state_mismatch_fast
     - Not fixed; a current from the bias block's reference in place of the divider would not
       follow the resistor
     - ring bench at tt_rc_low and tt_rc_high (benches/crossed.toml) and at scratch crossed
       corners
   * - Z5
     - The drawn core and its LVS netlist still held the old stage, so the extracted trim row
       would pass on a circuit that was no longer the design.
     - blocks core_lsb_trimmed on the change
     - A drawing of attempt 3 was made (104.1 x 87.2 um) but not merged. The Makefile now writes
       spice/ms_tdc_core.sp on every build, because a fresh checkout gives it the same time as
       the schematics
     - `signoff run signoff/ms_tdc_core.toml` (LVS against the generated netlist)
   * - Z6
     - The channel-type decks held code 14 while the change trimmed at code 16 at tt.
     - costs margin
     - Would have moved with the change; main keeps code 14
     - trim bench at tt
   * - Z7
     - Comments, the plan text and sizing/ring.py did not match the changed circuit (a cited
       section that did not exist, resistor values given as lengths, ratios off by up to 0.04).
     - documentation
     - Not merged; the notes now record the attempt with figures from its runs
     - doc/design_notes.md, Balance over corners and codes

The reviewer checked as sound on the change: the loop's phase margin (75.3 to 92.4 degrees at
the three corners, codes 0 and 31), start-up at tt and ff_hot (65.2 and 57.3 ns), sleep current
at ff_hot (1.082 uA), the running state spread at the locked corners (7.5% to 7.9%), 5 mismatch
seeds at ss_cold, code 31 and ff_hot, code 0 (8.6% to 13.0%, 6.5% to 14.1%), the trim range by
the ring bench, the divider's mismatch and the amplifier's offset by arithmetic. It did not run
the channel, channel_corners, wakeup, trim, drift, power, pu_glitch or the extracted core.

Review of the change with buf_8 enable drivers
----------------------------------------------

Attempt 3 of the design notes with the buf_8 drivers of attempt 4 (branch exp) was read by a
second reviewer with no part in it. It ran 15 schematic runs one at a time: freeze sweeps cut to
16 steps of 0.5 LSB, some with the synthesised gate path from the EN flop to the ring (en_flop,
nand3b_1, then o21a_1 for EN and o21ai_0 for ENB, then the buf_8 drivers) or with the EN and ENB
wire of the drawn core, the loop, startup, ring and trim benches, and LVS and DRC of that core.
Only the buf_8 drivers were merged, so most rows below name the change's branch.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - AA1
     - The logic makes ENB from its own cell (o21ai_0) beside EN's (o21a_1), so ENB reaches the
       ring 50 to 139 ps after EN over the corners; no bench sees it, because d_cosim and the
       sweeps switch both together. On the change this lifted the frozen nodes 128 to 278 mV and
       lost the odd fine codes. On main (scratch copy of the cut sweep with the gate path): tt,
       code 14 reads 71 ps of skew and 82 mV of movement with buf_8 (91 ps and 67 mV with buf_2),
       and odd codes read once in 16 half-LSB steps where even ones read three times; ss_cold,
       code 17 with buf_8 moves 155 mV and skips two steps.
     - blocks dnl
     - Not fixed. ENB should be made beside the ring from one EN pin, or both from matched cells,
       and checked at ss_cold and ff_hot with the drawn wire
     - review_aa1_enable_skew on signoff/pending
   * - AA2
     - The schematic carries no wire on EN and ENB. The drawn core of the change has 58.4 and
       63.7 fF and couples 0.5 to 1.7 fF into every ring node; with it alone the skew reached
       39 ps and the movement 61 to 67 mV at tt.
     - costs dnl margin
     - Not fixed; the same holds for the core in main
     - review_aa1_enable_skew on signoff/pending
   * - AA3
     - At ff_hot the frozen nodes drift on leakage by about 14 mV/ns, and Q outputs still cross
       8 ns after EN falls.
     - costs dnl margin
     - Not fixed (review Y6)
     - review_y6_freeze on signoff/pending
   * - AA4
     - On the change, ff_hot with the resistors high read a nominal spread of 19.4%.
     - would block ring_state_mismatch_fast
     - Not merged
     - ring bench at a crossed corner
   * - AA5
     - On the redrawn wire the change's balance was centred high (even/odd 1.168 at tt, code 0).
     - costs margin
     - Not merged
     - ring bench at tt
   * - AA6
     - The change's footers at 0.75 of IDAC left 2% at the slow end of the trim range (1.9599 ns
       at ss, 1.62 V, 27 C, code 31).
     - costs margin
     - Not merged; main reads 1.8002 ns
     - row trim_range_slow
   * - AA7
     - The change's decks first held code 14 while it trimmed near 19, which would have turned
       the channel's full-scale window into an ordinary point.
     - coverage
     - The branch moved its decks to code 19; main trims at 14
     - trim bench at tt
   * - AA8
     - The drivers imply a limit of about 25 ps on EN to ENB skew at the core pins at every
       corner, which no constraint, flow or datasheet line enforces.
     - blocks dnl on silicon
     - As AA1
     - review_aa1_enable_skew on signoff/pending
   * - AA9
     - The freeze delay through the gate path is 527, 797 and 405 ps at tt, ss_cold and ff_hot,
       about 3.3 LSB over the corners, which the zero-delay d_cosim leaves out of the freeze
       offset.
     - documentation, margin
     - Not fixed; the freeze offset figures (design notes, Freeze offset) exclude it
     - make freeze-offset
   * - AA10
     - Stale comments: the gates netlist's driver label, the enables' charge comment, and the
       sweep's HOLD comment (the capture is on STOP_CAP about 4 ns after the freeze).
     - documentation
     - The gates netlist label now names the buf_8 drivers; the others are listed here
     - logic/gates.py

The reviewer checked as sound on the change: the freeze with EN and ENB switched together (4 to
7 ps of skew, 6 to 20 mV at tt and ss_cold), the loop at ss_cold (VBP 0.584 V, 9.0 MHz, 87.8
degrees at code 31), start-up at ss_cold (63.19 ns), LVS and DRC of its core, the sleep leakage
of the two buf_8 cells by the Liberty (about 13 nA), and the arithmetic of its ratios. It did not
run the channel, channel_corners, wakeup, power, sleep, pu_glitch or drift benches, the mismatch
rows, the extracted trim or pytest.
