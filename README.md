# merit-stamp

merit-stamp is one timing channel of a time-of-flight PET tile, built as a hard macro in SKY130
(sky130A, 1.8 V devices). It timestamps the fast-terminal (FT) pulse of an analog SiPM cluster
against a STOP clock with a trimmed 120 ps LSB over 1152 codes (18 fine states x 64 coarse counts,
138.24 ns), and it sleeps between coincidence windows. The supply is 1.62 V to 1.98 V and the
temperature range 0 C to 70 C.

The FT pulse is AC coupled on chip into an NMOS preamplifier and a five-transistor OTA comparator
with an LVT input pair, whose buffer makes START. START sets the EN flop and STOP clears it. EN runs
a nine-stage multipath gated ring oscillator (three-input stages, 18 phase states) whose footers
are starved by a 5-bit binary PMOS current DAC, so the trim code sets the LSB. A replica of the
stage and a small amplifier set the headers' bias, so that the pull-up follows the footer current.
On the drawn core at ss, 1.62 V the loop runs out of range at the top of the trim range. The logic
counts ring periods in a 6-bit ripple counter, decodes the frozen ring state and forms
CODE = 18 x coarse + fine.

```
          Cc (MIM)           +---------+ OP/ON +------------+ CO  +-----+
 FT o----||----+-- INP ----->| preamp  |======>| 5T OTA     |---->| inv |---+ START
 (40 pF model) |             | NMOS    |       | comparator |     | buf |   |
           Rb (high_po)      | pair,   |       | LVT pair   |     +-----+   |
 VCM o---/\/\--+    VTH o--->| LVT     |       +------------+               |
                      INN    | diodes  |            ^ NB_CMP, PUD            v
                             +---------+            |            +-------------------+
                                  ^ NB_PRE          |            | logic (SV)        |<-- STOP
 IREF o--sw-->+------+------------+-----------------+            | EN flop, ARMED    |<-- RST_N
 PU   o------>| bias |--- PUD (bias ready) ------------------------>| 6-bit ripple cnt  |<-- TEST, PU
              +------+ PB_DAC +---------+ IDAC +-------------+   | phase register    |--> CODE[10:0]
                     +------->| 5-bit   |----->| starve bias |==>| 18*coarse + fine  |--> HIT, OVF
 TRIM[4:0] o----------------->| PMOS DAC|      | MGRO 9 x 3  |<==| EN, PRE           |--> MSB
                              +---------+      | Q[8:0] bufs |   +-------------------+
```

## Results

The figures of the channel's rows are from schematic simulations, with the DAC and ring
schematics and their estimated wire (the drawn core is described below). They come from one
`signoff run signoff/merit_stamp.toml`, called by `bash .ci/run` in a clean clone of commit 2ff52a6,
at the corners named (tt: 1.8 V, 27 C; ss_cold: 1.62 V, 0 C; ff_hot: 1.98 V, 70 C).

| Row | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| Trimmed LSB, 27 C (trim bench, transfer slope) | 116.4 to 123.6 ps | 120.09 ps (code 14), 120.22 ps (code 17), 120.48 ps (code 14) | tt, ss_cold, ff_hot | met on the schematic |
| LSB supply sensitivity at the trimmed code | (printed) | -0.007, -0.285, +0.192 % per 10 mV | tt, ss_cold, ff_hot | printed |
| LSB drift to 0 C / 70 C, code held | +-10% | -0.147 / -0.091%, -0.452 / +0.727%, -0.093 / -0.147% | tt, ss_cold, ff_hot | met on the schematic |
| Wake-up error at PU + 100 ns | <= 1 LSB | 0.007, 0.124, 0.104 LSB | tt, ss_cold, ff_hot | met on the schematic |
| Discriminator delay, 20 mV overdrive, 50 mV threshold | <= 2 ns | 1.29, 1.34, 1.52 ns | tt, ss_cold, ff_hot | met on the schematic |
| Offset sigma, no trim | <= 5 mV | 2.85 mV (30 samples) | tt mismatch | met on the schematic |
| Active power | <= 3.6 mW | 2.87 mW (logic as gates) | tt | met on the schematic |
| Sleep current, 70 C | <= 2 uA | 0.114, 0.025, 1.069 uA | tt, ss_cold, ff_hot | met on the schematic |
| Channel linearity | <= 1.5 LSB | 0.992 LSB (intervals 0.5 to 136 ns, HIT and OVF right in every window) | tt | met on the schematic, logic as RTL through d_cosim with no delay between the counter latch and the ring's stop (review_g1_latch_lead) |
| Channel linearity, every corner | <= 1.5 LSB | 0.667, 0.906, 0.828 LSB (STARTs 0.2 to 17 ns after STOP falls among the windows) | tt, ss_cold, ff_hot | met on the schematic, logic as RTL through d_cosim with no delay between the counter latch and the ring's stop (review_g1_latch_lead) |
| PUD never high on an unsettled bias, PU low pulses of 0.2 to 20 ns | 0 ns | 0 ns | tt, ss_cold, ff_hot | met (project row) |
| Ring period at code 31, ss, 1.62 V, 27 C | <= 2.0 ns | 1.8005 ns | ss_cold | met (project row) |
| Ring period at code 0, ff, 1.98 V, 27 C | >= 2.35 ns | 3.1353 ns | ff_hot | met (project row) |
| Starve loop phase margin, codes 0 and 31 | >= 45 degrees | 68.4, 72.0, 68.2 degrees | tt, ss_cold, ff_hot | met on the schematic, fails on the drawn core at ss_cold and at ss, 1.62 V, 27 C, code 31 (project row) |
| Starve loop start-up from a VDD ramp and from sleep | <= 80 ns | 64.9, 73.3, 54.5 ns | tt, ss_cold, ff_hot | met (project row) |
| Widest ring state against the mean, codes 0, 16 and 31 | <= 20% | 11.8%, 14.9%, 18.1% | tt, ss_cold, ff_hot | met on the schematic, fails on the drawn core at tt and ss_cold, code 31 (project row) |
| The same, 10 mismatch seeds, code 16 | <= 20% | 7.9% to 18.3% | tt | met (project row) |
| The same, 10 mismatch seeds, code 31 | <= 20% | 10.7% to 22.1%, 3 seeds out | ss_cold | not met (project row) |
| The same, 10 mismatch seeds, code 0 | <= 20% | 18.5% to 36.0%, 9 seeds out | ff_hot | not met (project row) |
| Logic bench, reset test | 0, 0 | 0 failures (three builds: two freeze delays and a 2 ns STOP high phase), 0 unknown outputs | RTL in Icarus | met |
| Trimmed LSB on the drawn core, 27 C | 116.4 to 123.6 ps | 119.31 ps (code 8), 120.61 ps (code 12), 119.05 ps (code 7) | tt, ss_cold, ff_hot | met, extracted |
| Drawn core DRC and LVS | clean, match | clean in KLayout (sky130A_mr.drc) and Magic, LVS match, 8377 um2 | | met |

The wakeup bench runs the logic in the same way as the channel rows. With the synthesised logic on
the extracted core the counter latch closes before the ring stops, and conversions at tt and
ss_cold read one coarse count (18 codes) low (review_g1_latch_lead on signoff/pending).

The same run caught both planted faults: a timer resistor drawn a tenth of its length in ms_bias
failed pu_glitch at every corner, and a missing via in the drawn core failed LVS
(tests/faults, doc/design_notes.md under Planted faults).

The code of an interval is about (interval - discriminator delay + freeze delay) / LSB, because the
ring runs from START to the freeze on STOP_LATE, which rises 7.3 ns after STOP at tt (benches/freeze.sp,
with the kit's plain cell netlists).

The full list of rows not met yet, with the measured figure and the reason, is signoff/pending.
CI prints it after every run.

## Drawn core

The trim DAC, the starve bias (ms_starve), the ring and its node buffers are drawn as ms_tdc_core
by layout/ms_tdc_core.py (97.1 um x 87.2 um, picture in doc/ms_tdc_core_layout.png). The DAC units
sit in a 16 x 4 common-centroid array inside a ring of dummies, and guard rings surround the DAC
and the ring. The nine stages are identical and in one orientation, placed in a folded loop
(0, 7, 5, 3, 1 in the lower row and 8, 6, 4, 2 in the upper), so that the three readers of every
node sit two, three and four places after its driver. Every node runs over exactly four links on
lanes that shift by one at each stage, and the folds are stretched so that all nine carry the same
wire. signoff/ms_tdc_core.toml checks the core: DRC is clean under the kit's KLayout deck
sky130A_mr.drc and in Magic, and LVS matches spice/ms_tdc_core.sp, which layout/core_netlist.py
generates from the schematics. The kit's other KLayout deck, sky130A.lydrc with its front-end
rules switched on, was run by hand on the core (`klayout -b`, one copy of the deck with
FEOL = true). It marks no lvtn.4b, and still marks lvtn.3b (8 places, an lvtn edge 0.16 um from
P diffusion), licon.7 (56, the 2.0 um contacts of the poly resistors) and licon.12 (1, the
capacitor XMC); these are not worked on yet, and no CI check runs that deck.

The extracted ring nodes carry 28.2 to 28.6 fF of wire each (layout/node_wire.py on
`signoff extract signoff/ms_tdc_core.toml`), 3.5 to 4.4 fF of it to each of the two nodes beside
a node in the loop. spice/ms_mgro.sp carries these figures, with the node-to-node coupling, as the
schematic's estimated wire. The drawn core trims on its own at all three corners (core_lsb_trimmed,
below), at codes 8, 12 and 7 against the schematic's 14, 17 and 14 at tt, ss_cold and ff_hot, so
the schematic with its estimated wire runs slower than the extracted core. The channel, trim, drift and other core benches still simulate the DAC and ring schematics;
moving them onto the extracted core is the next step (signoff/pending). The core is larger than
the plan's 80 um x 80 um, because the new stage cells are 12.8 um wide and ms_starve adds a
replica of three branches, 936 um of poly resistor and a 1.3 pF capacitor.

## Pins

| Pin | Dir | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, one supply for analog and logic |
| FT | in | SiPM fast terminal, AC coupled on chip |
| VCM | in | rest level of INP through Rb, 1.1 V (0.99 V to 1.44 V works at every corner) |
| VTH | in | reference input of the preamp, threshold = VTH - VCM. The discriminator delay row is measured at a 50 mV threshold. The delay grows with the threshold and passes 2 ns at thresholds well above the 30 and 50 mV that the benches use |
| IREF | in | 20 uA sunk by the tile's reference, opened and clamped to VSS in sleep |
| PU | in | 1 is awake, 0 is sleep |
| TRIM[4:0] | in | DAC code, static |
| STOP | in | stop clock, 6.25 MHz with a 10 ns high phase in the benches. A START is converted from the freeze delay plus 3 ns after STOP falls, and a high phase shorter than the capture tap only shortens the preset |
| RST_N | in | asynchronous reset of the logic |
| TEST | in | 1 makes the ring free-run and the counter count, for trim. A window in which TEST is high at any time between its opening and its capture reads HIT 0, CODE 0 |
| CODE[10:0] | out | 18 x coarse + fine (0 to 1151), held for one STOP period |
| HIT, OVF | out | a START was converted in the window, the count passed 1151 (CODE saturates) |
| MSB | out | counter bit 5, high for exactly 32 ring periods in TEST |

## Operation

One interval is converted per STOP period, from the first START rising edge of the live window to
the next STOP rising edge.
- EN is a flop clocked by START rising, with D = ARMED, and cleared while STOP is high. A START still
  high when STOP falls gives no edge and sets nothing. A second START in a window is ignored.
  EN and ENB leave the logic through buf_8 cells, because together they carry the nine stages'
  enable gates, and behind buf_2 cells the later ENB edge let the pull-ups run on after the freeze.
- STOP rising closes the window to new STARTs. The ring is frozen by STOP_LATE, a copy of STOP
  delayed on chip by ms_stop_delay (18 kit delay cells, 5.1 to 11.6 ns over the corners with the
  kit's plain cell netlists, which carry no junction areas or cell parasitics), so that
  every conversion runs the ring for at least about two periods and its start transient is a
  fixed offset. The code of an interval T is therefore about (T - discriminator delay + delay) / LSB.
  With the kit's extracted cell views the chain runs longer at every corner, which raises the code
  offset, shortens the longest interval in range and lengthens the dead time after STOP falls.
- STOP_CAP, ten delay cells further down the chain (about 4 ns after STOP_LATE at tt with the plain
  cell netlists, longer with the extracted cells), captures the ring state and the count into CODE,
  HIT and OVF, then holds the ring preset and the counter clear until EN rises. The window opens
  again when STOP_LATE has fallen and STOP_CAP has risen, so with the 10 ns high phase the ring is
  preset for 3.5 to 6 ns (plain cell netlists, less with the extracted cells) before any START can
  arm it, and the starve bias has recovered from the preset's kick. ARMED is set only when the ring
  shows the preset pattern, the count is zero and the bias is ready (PUD).
- PU low puts the channel to sleep. Bias lines go to their rails, the DAC is off, the ring is held in
  preset, the comparator output is clamped, the logic's clocks are gated, and EN, the count and the
  flags are cleared. PUD rises 58.5 to 78 ns after PU (schematic, benches/pu_glitch.sp), once the bias
  has settled, so a conversion may start 100 ns after PU rises. The ring's header bias (ms_starve)
  settles 54 to 72 ns after PU (benches/startup.sp, schematic). The bias block filters PU, so a low
  pulse shorter than about 3 ns leaves the bias and PUD alone, and a longer one also resets the timer.
  ms_starve takes PU through a 10 ns RC for the same reason.
- TEST high free-runs the ring. The trim procedure times MSB from its rising to its falling edge
  (32 ring periods) and searches TRIM for 69.12 ns at 27 C, then keeps the nearer of codes c
  and c + 1. The search starts at code 8 and interpolates until two neighbouring codes straddle
  the target, which gives the code of a binary search with fewer timed codes. A result more than
  10% off is a timing fault, unless it is code 0 or 31 and within 20%, which shows a DAC range
  too short for the ring and is reported as such.
- A window in which TEST is high at any time from its opening to its capture is void (HIT low,
  CODE 0), so that no conversion spoiled by the free-running ring or the preset after it reads as a
  hit. A TEST pulse that ends between a capture and the next opening voids neither window.

The changes made to the original plan while building the first cut are listed in
doc/plan_changes.md, and the review findings with the test or run that covers each are in
doc/design_review.rst.

## Getting started

The project needs these tools on PATH, as the machine image provides them: `signoff` (the
project's sign-off command), ngspice 45 with d_cosim and Icarus's ivlng, Icarus Verilog 13, Yosys
with read_slang, GNU make, and Python 3 with pip. `make setup` installs the Python packages pinned
in requirements.txt (pytest, numpy, gdstk) once and writes build/setup.stamp, and `make channel`
and `make check` run it first. signoff's DRC and LVS use
Magic, netgen and KLayout from the image. The sky130A PDK must be under
$PDK_ROOT.

On a fresh machine two commands do the work:

```
make channel      # the whole channel converting intervals at tt (about 50 CPU minutes)
make check        # build, the project's own tests, then signoff run on every configuration
```

`make ring-sweep` (RING_CORNER, RING_CODE) sweeps the freeze of the ring across one period in
quarter-LSB steps and prints each fine code's width as the logic decodes it; it is a design run
outside CI, and its results are recorded in doc/design_notes.md.

`make freeze-offset` converts one interval on the whole channel at VDD +-10 mV and at 0, 27 and
70 C at each corner and prints how the code and the freeze delay move. It is a design run outside
CI, and its results are in doc/design_notes.md under Freeze offset.

`make sizing` prints the sizing tables of the front end, the ring and the starve bias.

`make crossed` runs disc, offset, sleep, wakeup and trim once at the crossed corners of
benches/crossed.toml (ff_low, ss_high, tt_rc_high, tt_rc_low). It is a design run outside CI, and
its results are in doc/design_notes.md under Crossed corners.

`make check` is what CI runs through .ci/run, which installs make and rsync and then runs
`make setup`. `signoff run`
ends with a verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: ms_coupling, ms_bias, ms_preamp, ms_comp, ms_dac, ms_mgro_stage, ms_mgro_read (the node buffer), ms_starve (the IDAC diode and the replica loop that biases the headers), ms_mgro, ms_channel (the analog top), ms_stop_delay (the freeze and capture delay of kit cells, part of the logic macro), and ms_tdc_core, the LVS netlist of the drawn core, generated from ms_dac, ms_mgro, ms_mgro_stage, ms_mgro_read and ms_starve, whose devices it holds without their estimated wire as ms_tdc_core_stage, ms_tdc_core_read and ms_tdc_core_starve |
| layout/ | the gdstk script of the drawn core (ms_tdc_core) and the generator of its LVS netlist |
| sizing/ | kit sweeps (gm/ID, stage delay against starving current) that compute the sizes |
| rtl/ | the conversion logic in SystemVerilog and the d_cosim wrapper |
| logic/ | synthesis onto sky130_fd_sc_hd and the generator of the gate netlist for the power and sleep decks |
| benches/ | ngspice decks, the shared bench sources, the conversion readout and the ring freeze sweep |
| trim/ | the production trim procedure and its command bench, which times MSB from the counter's kit cells at transistor level |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest and Icarus tests (tests/cases holds the project's own inputs), and in tests/faults the planted faults that signoff applies to a copy |
| doc/ | design notes, review table and plan changes |

## CPU time

Run time of each run (one ngspice thread each) in the CI run of `bash .ci/run` on a clean clone of
commit 21bf25d with 8 cores, from each run's folder times. The whole `.ci/run` took 47.4 minutes
of wall time and 210.5 CPU minutes (user and system time of the shell): within the 60 minutes, and
over the 200 CPU minutes that CI must hold (ci_budget on signoff/pending). The circuits and benches
are those of the earlier clean-clone runs on commits 2ff52a6 (376 CPU minutes, 89.4 minutes) and
ef2f11b (394 CPU minutes, 80.0 minutes). In the 2ff52a6 run each bench took about twice as long
(channel 50.2, channel_corners 92.3 minutes); two scratch sweeps and a reviewer's single runs
shared the machine then, and the cause of the rest of the difference was not looked into. On 2 cores the
21bf25d run would take about 105 minutes (an estimate from the CPU time, not a run), and about
twice that if the runs are as slow as those of ef2f11b, against the 120 at which CI is stopped. The
channel bench alone, 26.8 minutes, is the longest run, and the two configurations run one after
the other.

| Configuration | Bench | Runs | Longest run (min) | Sum of runs (min) |
|---|---|---|---|---|
| merit_stamp | channel_corners | 3 | 18.0 | 49.3 |
| merit_stamp | channel | 1 | 26.8 | 26.8 |
| merit_stamp | drift | 6 | 4.6 | 23.8 |
| merit_stamp | wakeup | 3 | 7.8 | 22.2 |
| merit_stamp | trim | 3 | 8.0 | 21.1 |
| merit_stamp | ring | 33 | 0.8 | 11.5 |
| merit_stamp | power | 1 | 9.2 | 9.2 |
| merit_stamp | pu_glitch | 3 | 1.9 | 5.7 |
| merit_stamp | pu_glitch on the planted fault_circuit | 3 | 1.7 | 4.8 (the fault check's 103 s) |
| merit_stamp | sleep | 3 | 2.1 | 4.8 |
| merit_stamp | startup | 3 | 0.6 | 1.6 |
| merit_stamp | disc | 3 | 0.5 | 1.4 |
| merit_stamp | offset | 30 | 0.1 | 1.1 |
| merit_stamp | loop | 3 | 0.1 | 0.2 |
| merit_stamp | logic, logic_reset | 2 | 0.1 | 0.1 |
| ms_tdc_core | trim (extracted) | 3 | 10.2 | 25.8 |
