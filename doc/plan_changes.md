# Changes to the plan

The first cut departs from the original plan in the places below. Each was made because a
simulation or a review case showed the plan's version failing. Figures are from schematic runs.

## Bias-ready signal PUD
The bias block has an eighth port, PUD. It is PU delayed by an RC timer (200 kohm of res_high_po
into a 224 fF MOS gate) and a Schmitt trigger, ANDed with PU. PU itself enters through a
deglitch filter (doc/design_notes.md, PU glitches), so PUD rises 58.5 to 78 ns after PU at the
three corners and falls about 3 to 6 ns after PU falls (schematic, benches/pu_glitch.sp). PUD has
two jobs:
- it drives the comparator's clamp input in place of PU, so START stays low while the bias lines
  slew and the comparator inputs are out of range;
- the logic sets ARMED only while PUD is high, so a false START while the front end wakes sets
  nothing.

A conversion may start 100 ns after PU rises, which leaves at least 22 ns between PUD rising and
the first valid START.

## Sleep clears a conversion
PU low (and RST_N low) asynchronously clears EN, the re-arm state, the counter, the Q0-falling flop
and the HIT and OVF flags. A conversion cut off by sleep can no longer leave EN set when PU rises.
After wake-up the channel arms as soon as PUD rises while STOP is low, because PU low leaves the
re-arm state set.

## Ring stage with one starved branch per input
Each of the three inputs of a stage has its own starving header and footer. The enable devices
stay shared, so EN low still leaves the node floating on its own charge. With a shared header and
footer, disagreeing inputs made both current sources fight and the node sat at mid-rail, and at
ff_hot, 70 C the ring stalled. With one branch per input the node moves with the net current of
the agreeing inputs. The input devices are LVT for headroom at 1.62 V.

## Ring enabled while preset
The logic drives the ring's EN high while PRE is asserted, and low only while the ring is frozen
(from STOP rising to the capture) and in sleep. The branch nodes then sit at their running bias
during the wait, and every conversion starts from the same condition. The preset devices are
3 um (PMOS) and 1.5 um (NMOS) so that they overpower three starved branches. The decoder inputs
are gated by the running state (EN flop or TEST), not by EN.

## DAC unit and PB_DAC diode
The DAC unit is a pfet_01v8 of W = 2.4 um, L = 1.6 um, with a VDSAT of about 0.18 V at 1.61 uA.
The 100 uA PB_DAC diode in the bias block is 62 copies of it, each its own instance, so every DAC
unit mirrors 100 uA / 62 at the unit's own current density. 31 units are always on and T0 to T4
switch 1, 2, 4, 8 and 16 more. The first unit (W = 0.42, L = 4) needed 1.59 V of VSG, which put
the PB_DAC sink in triode at 1.62 V, so the DAC gave 27% less current at ss_cold and that corner
trimmed at code 30 of 31. It now trims at code 12, with tt at 8 and ff_hot at 9. The unit is
2.4 um wide rather than 1.5 um because the drawn DAC row needs two fingers of at least 1.2 um.

## Rest level of INP
VCM is 1.1 V. At 0.9 V the preamp tail had no headroom at ss_cold. The sizing script finds 0.99 to
1.44 V working at every corner.

## Comparator polarity
The OTA output CO falls when INP rises, and the sleep clamp holds CO at VDD with a PMOS. A clamp to
VSS drew 383 uA through the pair in sleep. START still rises with INP, through three inverters.

## Coarse correction rule
The logic corrects the coarse count only near a Q0 rise: +1 for fine 0 to 4 and -1 for fine 14 to
17 when the count's parity disagrees with the Q0-falling flop. For fine 5 to 13 the count is
trusted, because a freeze on a Q0 fall (fine 8 or 9) makes the flop disagree while the count is
right. The RTL top has a separate Q0_COUNT input for the counter's copy of Q0.

## Icarus tick of 10 ps
The d_cosim wrapper runs on a 10 ps timescale instead of 1 ps. The Icarus shim reports every
analog step that ngspice rejects more than one tick back as an error, and a sign-off run is voided
by any error. Backsteps of 1 to 9 ps were seen at tt with a 1 ps tick. The cost is 10 ps (0.08 LSB)
of event quantisation. At ss_cold backsteps of 13 to 15 ps still occur (channel_corners, CI run).

## Freeze and capture on a delayed STOP
The ring is frozen and captured on STOP_LATE, a copy of STOP delayed on chip by ms_stop_delay
(an and2 with PU and 18 kit clkdlybuf4s50_1 cells). STOP itself still closes the window to new
STARTs. The rules are:
- STOP rising ends the live window. A ring that is running keeps running until STOP_LATE rises,
  so every conversion runs the ring for at least the delay (about 2.4 trimmed ring periods at
  the fastest corner) and the start transient of the ring becomes a fixed offset of the code.
- STOP_LATE rising clears EN and freezes the ring. STOP_CAP rising, a further delay later, loads
  CODE, HIT and OVF and starts the re-arm (preset and counter clear held until EN rises).
- A window-closed flag is set by STOP rising and cleared by STOP_LATE falling, and ARMED needs it
  low. EN is also held clear while STOP_LATE is high. No START between STOP rising and STOP_LATE
  falling is converted, whether the delay is shorter or longer than the STOP high phase.
- The chain input is gated with PU, so it does not toggle in sleep.

The freeze delay is 7.2 ns at tt, 11.6 ns at ss_cold, 5.1 to 5.3 ns at ff_hot and 9.4 to 9.6 ns at
tt with 1.62 V (a deck of the chain alone with ngspice's model check on, with the kit's plain cell
netlists, which carry no junction areas or cell parasitics). With the kit's extracted cell views
the chain runs longer at every corner. The code of an interval T is about
(T - discriminator delay + freeze delay) / LSB, so the shortest conversion reads about 45 to 100
codes, and the longest interval that stays in range is 138.24 ns less the freeze delay plus the
discriminator delay (about 132 ns at tt with the plain netlists, less with the extracted cells).
The dead time after STOP falls is the capture delay plus the re-arm. The overflow-free STOP period
is unchanged, because the delay is added to the run and to the dead time alike.

The whole-channel readout judges whether a window must convert from its START edge: a START
before STOP_LATE falls or more than 0.2 ns after STOP rises must not convert, one within 3 ns
after STOP_LATE falls or within 0.2 ns of STOP rising may convert or not, and any other must
convert.

## Decoder input gating in the d_cosim view
The cosim view of the logic gates the phase copies of Q0 to Q8 with kit o21a cells on ENB and PRE
ahead of the bridges, as the decoder gates them inside, so that ring-rate edges do not reach the
XSPICE bridges while the ring runs. The counter copy of Q0 is not gated.

## Counter clock held while frozen
The counter copy of Q0 passes a latch that is transparent while the ring runs or is preset and
holds while it is frozen. A ring node frozen mid-swing stays near mid-rail with the hard freeze,
and its buffers can carry it over their threshold nanoseconds later, which would clock the
counter after the freeze.

## Capture on a second tap of the STOP delay
ms_stop_delay has a second output, STOP_CAP, ten more clkdlybuf4s50_1 cells down the chain
(about 4 ns after STOP_LATE at tt with the plain cell netlists, longer with the extracted cells).
The capture and the start of the re-arm move from STOP_LATE falling to STOP_CAP rising. The
window opens when STOP_LATE has fallen and STOP_CAP has risen, whichever is later: a
capture-pending flag, set by STOP rising and cleared by STOP_CAP rising, keeps it closed with a
STOP high phase shorter than the tap. With the 10 ns high phase and the plain cell netlists the
ring is preset for about 6 ns at tt and 3.5 ns at ss_cold before any START can arm it, and it
stays frozen for 4 to 6.5 ns instead of 10 ns. A high phase of at least the tap plus 5 ns
(about 11 ns at ss_cold) keeps the full benefit.

The preset starts the branch currents of every stage at once, and the starve bias takes a few
ns to recover from that kick. In a scratch deck of the DAC and ring alone at tt (ring frozen for
10 ns, then preset for a time W before it runs; the first drawn core, extracted, at code 20),
the Q0 edges of the run came 1.4, 0.84, 0.55, 0.38, 0.18 and 0.03 LSB early for W of 0.5, 1, 2,
3, 5 and 10 ns. With the capture on STOP_LATE
falling, a START 1 to 3 ns after the capture met the ring in that state. The ripple counter and
the decoder must settle before the capture. At ss_cold the code was valid 5.12 ns after STOP_LATE
rose (synthesised logic with the delay chain, scratch deck), and the ten-cell tap gives about
6.5 ns there.

## Pseudo-differential ring (proposed, rejected in this form)
The drawn ring reads its 18 states where single slow ramps cross a threshold, and its states
alternate 65/180 ps at tt on the extracted core (doc/design_notes.md, Drawn core). The proposed
ring makes every state boundary the crossing of a node and its complement:
- Two copies of the nine-stage multipath ring, RA and RB, with the same stage, the same EN, ENB,
  PRE and PREB, and the same trim. RB is preset to the complement of RA's pattern (110101010),
  so that node k of RB is the complement of node k of RA.
- Node k of RA and node k of RB are joined by two weak inverters (0.42/0.84 um, L = 0.5 um) in
  a loop, one latch per node pair. While the rings run, the latches hold the two rings in
  antiphase. Once EN falls and the stages leave their nodes, each latch regenerates its pair to
  the sign of NA_k - NB_k, so the fine state is decided differentially before STOP_CAP captures
  it.
- The node buffers, Q0 to Q8, stay on RA. RB's nodes get the same buffers as dummies, so the two
  rings carry the same load. The counter still counts RA's Q0, whose single-ended crossing lies
  within a fraction of a state of the differential boundary, inside the coarse correction's
  window of fine 0 to 4 and 14 to 17.
- Each ring has its own starve bias from a DAC of twice the present unit current, or one bias
  of twice the size serves both.

In a scratch deck of two schematic rings with 30 fF added to each node, each on its own DAC at
code 31 (code 0 at ff), 27 C, the 18 differential boundaries lay within 0.1% of their mean at
tt, ss and ff, against 16% to 64% for the same nodes read at VDD/2, and the coupling slowed
the ring by 1.2 to 1.3 times. Mismatch, the regeneration after the freeze, power and the trim
range were not run.

A first schematic of it (the complement ring, the pair latches and dummy buffers in ms_mgro,
the starve bias doubled, DAC units of 7.2 um for three times the unit current) was run in a
scratch deck with the schematics' 5 fF of estimated wire, at 27 C. The states read 165 ps at tt,
code 8 and 123.4 ps at ss, code 31, with a differential spread of 0.0% and a single-ended one of
14% and 72%. Every pair sat at the rails 6 ns after the freeze. The DAC and both rings drew
1.25 to 1.30 mA while running, so the trim range at ss and the active power need the review's
cases before anything is built.

The review (doc/design_review.rst, P1 to P7) found the proposal short in four rows as it stands:
the trim range at ss_cold, the regeneration of the pair latches before the capture, active
power (about 4.7 to 5.0 mW against 3.6 mW) and the CI time of the ring benches. It is not built.
Whatever cures the alternating states must first bring the drawn node load down.

## Replica-biased stage on the drawn wire
The stage was resized for the node load of the folded loop placement and its pull-up is now set
by a replica loop rather than a fixed diode.
- **Node wire.** A first drawing of the loop placement (stages 0, 7, 5, 3, 1 in the lower row and
  8, 6, 4, 2 in the upper, every node run over four links) gave 24.3 to 25.1 fF a node, with
  2.9 to 3.7 fF of it to each of the two nodes beside it in the loop. spice/ms_mgro.sp carries
  these figures as each node's capacitance to VSS plus its coupling to every other ring node.
- **Stage.** The headers are lvt (W 14, L 0.5), because a standard PMOS of L 0.5 has a threshold
  near 1.0 V at ss, 1.62 V, 0 C and left no headroom for a current source with two switches in
  series. The PMOS inputs are standard-threshold W 2, L 0.15, a third of the old lvt input's gate
  area. The footers carry 0.8 of IDAC. The PMOS enable is W 6 and the NMOS enable W 3, a ratio
  of two, so that both drop nearly the same charge on a node when EN falls (below).
- **Replica loop (ms_starve).** Three replica branches of the stage, each with both switches on
  and a whole enable of the stage, feed a node X, and their footers are 7/6 of a ring footer. A
  five-transistor amplifier compares X with VDD/2 from two matched res_high_po resistors and
  drives VBP, so the ring headers carry 7/6 of the footer current. On the schematic the loop
  regulates at codes 0 and 31 at tt, ss_cold and ff_hot (benches/loop.sp). On the drawn core at
  ss, 1.62 V it runs out of range at the top of the trim range (code 31), where X stays below
  VREF. The ratio of 7/6 centres the state spread over codes and corners, because the pull-up of
  a starved stage is slower than its DC current says. X is terminated by 10 kohm to a second
  VDD/2 divider, which keeps the loop's phase margin near 70 degrees; a
  detector pulls VBP down while X is far below VREF, so the loop leaves sleep within 75 ns; the
  sleep devices take PU through a 10 ns RC, so a PU glitch that the bias block ignores leaves VBP
  alone; and 1.3 pF on VBP absorbs the freeze and preset kicks. In sleep a PMOS holds VBP at
  VDD and the reference, amplifier and replica draw nothing. The loop's phase margin and start-up
  are rows of their own (benches/loop.sp, benches/startup.sp).
- **Read level.** The node buffers are a cell of their own (ms_mgro_read), and the logic reads
  the frozen nodes through them, so a state edge is where a node crosses the buffer's trip level,
  not where the buffered Q crosses mid-rail. The ring bench reads the nodes at that level, which
  a spare buffer with its input ramped gives in the same run, at codes 0, 16 and 31.
- **Freeze balance.** A node frozen mid-swing moves by the charge the two enables leave on it when
  EN falls. With enables of W 8 and 3 every node rose by about 130 mV and the decoded states
  alternated by 0.75 LSB (`make ring-sweep`, tt, code 16). With W 6 and 3 the nodes moved about
  55 mV and the sweep read within its 0.25 LSB step. The logic drives EN and ENB with buf_8
  cells, whose sharper edges cut the movement to 12 to 57 mV at the three corners when EN and ENB
  switch together; the synthesised ENB still trails EN (doc/design_review.rst, AA1).
- **Mismatch rows.** ring_state_mismatch is judged at the end of the trim range that each corner
  stresses: code 16 at tt, code 31 at ss_cold and code 0 at ff_hot, with 10 seeds each.
