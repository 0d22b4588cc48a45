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
     - Lower the unit's VSG at the same gate area (for example W/L = 0.84/2), and print the sink's
       margin in the sizing script
     - not fixed, listed in signoff/pending
   * - C3
     - A 0.5 to 1.5 ns low pulse on PU collapses NB_PRE and IDAC but does not reset the PUD timer,
       so PUD returns 0.25 ns after PU, ARMED is true at once, and an FT pulse within about 30 ns
       converts with a code off by up to a factor of two.
     - breaks function on a PU glitch (no row covers it)
     - Deglitch PU where it enters the bias block and drive the sleep switches and the timer from
       the filtered signal
     - not fixed, listed in signoff/pending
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
