# merit-stamp

merit-stamp is one timing channel of a time-of-flight PET tile, built as a hard macro in SKY130
(sky130A, 1.8 V devices). It timestamps the fast-terminal (FT) pulse of an analog SiPM cluster
against a STOP clock with a trimmed 120 ps LSB over 1152 codes (18 fine states x 64 coarse counts,
138.24 ns), and it sleeps between coincidence windows. The supply is 1.62 V to 1.98 V and the
temperature range 0 C to 70 C.

The FT pulse is AC coupled on chip into an NMOS preamplifier and a five-transistor OTA comparator
with an LVT input pair, whose buffer makes START. START sets the EN flop and STOP clears it. EN runs
a nine-stage multipath gated ring oscillator (three-input stages, 18 phase states) that is starved
by a 5-bit binary PMOS current DAC, so the trim code sets the LSB. The logic counts ring periods in
a 6-bit ripple counter, decodes the frozen ring state and forms CODE = 18 x coarse + fine.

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

All figures are from schematic simulations (no layout is drawn yet). Each names the command that
made it and the corner. `signoff sim` is `signoff sim signoff/merit_stamp.toml`.

| Row | Limit | Figure | Run and corner |
|---|---|---|---|
| Discriminator delay, 20 mV overdrive | <= 2 ns | 1.29 ns tt, 1.34 ns ss_cold, 1.52 ns ff_hot | `signoff sim ... disc --corner C` |
| Offset sigma, no trim | <= 5 mV | 2.80 mV (30 samples) | `signoff sim ... offset`, tt mismatch samples |
| Sleep current, 70 C | <= 2 uA | 0.42 uA at ff_hot | `signoff sim ... sleep --corner ff_hot` |
| Active power | <= 3.6 mW | 1.71 mW (0.95 mA) | `signoff run`, power at tt (logic as gates) |
| Trimmed LSB, 27 C | 116.4 to 123.6 ps | 121.3 ps at code 10 tt, 119.3 ps at code 20 ss_cold, ff_hot not measured | `signoff sim ... trim --corner C`, ring before the preset change |
| LSB drift, code held | +-10% | -1.5% to +1.7% | ring bench, ring only, tt code 10 (not the drift bench) |
| Wake-up error at PU + 100 ns | <= 1 LSB | 2 LSB at tt | `signoff sim ... wakeup --corner tt`, ring before the preset change |
| Channel linearity, tt | <= 1.5 LSB | not met, see signoff/pending | `signoff run`, channel at tt |
| Logic bench, reset test | 0 failures, 0 unknowns | 0, 0 | `signoff sim ... logic`, `logic_reset` |

The figures before the last ring change (the ring is now kept enabled while it is preset, with
stronger preset devices) are marked so. They are rerun by CI.

The full list of rows not met yet, with the measured figure and the reason, is signoff/pending.
CI prints it after every run.

## Pins

| Pin | Dir | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, one supply for analog and logic |
| FT | in | SiPM fast terminal, AC coupled on chip |
| VCM | in | rest level of INP through Rb, 1.1 V (0.99 V to 1.44 V works at every corner) |
| VTH | in | reference input of the preamp, threshold = VTH - VCM |
| IREF | in | 20 uA sunk by the tile's reference, opened and clamped to VSS in sleep |
| PU | in | 1 is awake, 0 is sleep |
| TRIM[4:0] | in | DAC code, static |
| STOP | in | stop clock, at most 130 ns period with a 10 ns high phase for no overflow |
| RST_N | in | asynchronous reset of the logic |
| TEST | in | 1 makes the ring free-run and the counter count, for trim |
| CODE[10:0] | out | 18 x coarse + fine (0 to 1151), held for one STOP period |
| HIT, OVF | out | a START was converted in the window, the count passed 1151 (CODE saturates) |
| MSB | out | counter bit 5, high for exactly 32 ring periods in TEST |

## Operation

One interval is converted per STOP period, from the first START rising edge of the live window to
the next STOP rising edge.
- EN is a flop clocked by START rising, with D = ARMED, and cleared while STOP is high. A START still
  high when STOP falls gives no edge and sets nothing. A second START in a window is ignored.
- STOP rising freezes the ring. STOP falling captures the ring state and the count into CODE, HIT
  and OVF, then holds the ring preset and the counter clear until EN rises. ARMED is set only when
  the ring shows the preset pattern, the count is zero and the bias is ready (PUD).
- PU low puts the channel to sleep. Bias lines go to their rails, the DAC is off, the ring is held in
  preset, the comparator output is clamped, the logic's clocks are gated, and EN, the count and the
  flags are cleared. PUD rises 55 to 71 ns after PU, once the bias has settled, so a conversion may
  start 100 ns after PU rises.
- TEST high free-runs the ring. The trim procedure times MSB from its rising to its falling edge
  (32 ring periods) and binary-searches TRIM for 69.12 ns at 27 C, then keeps the nearer of codes c
  and c + 1.

The changes made to the original plan while building the first cut are listed in
doc/plan_changes.md, and the review findings with the test or run that covers each are in
doc/design_review.rst.

## Getting started

The project needs these tools on PATH, as the machine image provides them: `signoff` (the
project's sign-off command), ngspice 45 with d_cosim and Icarus's ivlng, Icarus Verilog 13, Yosys
with read_slang, GNU make and Python 3 with pytest and numpy. The sky130A PDK must be under
$PDK_ROOT.

On a fresh machine two commands do the work:

```
make channel      # the whole channel converting intervals at tt (about 40 CPU minutes)
make check        # build, the project's own tests, then signoff run on every configuration
```

`make check` is what CI runs through .ci/run, which installs the packages first. `signoff run`
ends with a verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: ms_coupling, ms_bias, ms_preamp, ms_comp, ms_dac, ms_mgro_stage, ms_mgro, and ms_channel (the analog top) |
| sizing/ | kit sweeps (gm/ID, stage delay against starving current) that compute the sizes |
| rtl/ | the conversion logic in SystemVerilog and the d_cosim wrapper |
| logic/ | synthesis onto sky130_fd_sc_hd and the generator of the gate netlist for the power and sleep decks |
| benches/ | ngspice decks, the shared bench sources and the conversion readout |
| trim/ | the production trim procedure and its command bench |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest and Icarus tests (tests/cases holds the project's own inputs) |
| doc/ | design notes, review table and plan changes |

## CPU time

The CPU time of each bench is taken from the CI run.
