// Conversion control: START/STOP enable, capture, re-arm, test voiding and sleep gating.
module ms_ctrl (
    input  logic        stop,
    input  logic        stop_late,      // STOP through the on-chip delay
    input  logic        stop_cap,       // STOP_LATE through a further delay
    input  logic        rst_n,
    input  logic        pu,
    input  logic        pud,
    input  logic        test,
    input  logic        start,
    input  logic        q0_count,       // counter copy of Q0
    input  logic [8:0]  ring,           // Q8..Q0, phase copy of Q0
    input  logic        count_zero,
    input  logic [10:0] code_next,
    input  logic        overflow_next,
    output logic        ring_clock,
    output logic        count_clear,
    output logic        run,
    output logic        en,
    output logic        en_b,
    output logic        pre,
    output logic        pre_b,
    output logic [10:0] code,
    output logic        hit,
    output logic        ovf
);

  localparam logic [8:0] PRESET = 9'b010101011;  // fine state 0

  logic awake;
  logic stop_gated;
  logic late_gated;
  logic cap_gated;
  logic close_toggle;
  logic open_toggle;
  logic closed;
  logic pending_set;
  logic pending_clear;
  logic free_run;
  logic armed;
  logic en_clear;
  logic en_flop;
  logic capture_toggle;
  logic start_toggle;
  logic rearm;
  logic test_set;
  logic test_clear;
  logic test_seen;
  logic converted;
  logic q0_held;

  // CLOCK GATING
  // The ring clock is held high in sleep, the level of Q0 in preset, so that
  // waking up makes no counter edge.
  assign awake      = pu & rst_n;
  assign stop_gated = stop & awake;
  assign late_gated = stop_late & awake;
  assign cap_gated  = stop_cap & awake;
  assign ring_clock = q0_held | ~awake;
  assign free_run   = test & awake;

  // COUNTER CLOCK HOLD
  // A ring node frozen mid-swing keeps its buffers near their threshold, and the counter
  // copy of Q0 can creep over it nanoseconds after the freeze. The copy is therefore latched
  // while the ring is neither running nor preset. The latch closes before the ring's enables
  // are off, and the coarse correction recovers a Q0 rise missed that way only where the ring
  // stops at fine 0 to 4 or 14 to 17. At tt and ss_cold the drawn ring can step past those
  // windows, and the conversion reads one coarse count low (design review G1, not fixed).
  always_latch
    if (run | pre) q0_held = q0_count;

  // WINDOW CLOSED
  // Set by STOP rising and cleared by STOP_LATE falling, so that no START is armed in the gap
  // between STOP falling and STOP_LATE rising when the delay is longer than the high phase,
  // and so that the ring has been preset for the rest of the STOP_LATE high phase when the
  // window opens.
  // Two toggles again, so that each flop has one clock and one asynchronous control.
  always_ff @(posedge stop_gated or negedge awake)
    if (!awake) close_toggle <= 1'b0;
    else        close_toggle <= ~open_toggle;

  always_ff @(negedge late_gated or negedge awake)
    if (!awake) open_toggle <= 1'b0;
    else        open_toggle <= close_toggle;

  // CAPTURE PENDING
  // Set by STOP rising and cleared by STOP_CAP rising. With a STOP high phase shorter than the
  // capture tap, STOP_LATE falls before STOP_CAP rises, and without this a START in that gap
  // would arm a ring that the capture then reads.
  always_ff @(posedge stop_gated or negedge awake)
    if (!awake) pending_set <= 1'b0;
    else        pending_set <= ~pending_clear;

  always_ff @(posedge cap_gated or negedge awake)
    if (!awake) pending_clear <= 1'b0;
    else        pending_clear <= pending_set;

  assign closed = (close_toggle ^ open_toggle) | (pending_set ^ pending_clear);

  // ARMING
  assign armed = rearm & (ring == PRESET) & count_zero & pud & awake & ~stop_gated & ~closed;

  // START/STOP FLOP
  // STOP closes the window to new STARTs, but a running ring is frozen only by the delayed
  // copy, so every conversion runs the ring for at least the delay and its start transient
  // becomes a fixed offset. Only a START edge sets EN, so a START still high at the capture
  // sets nothing. Feeding EN back into D makes a second START in the window harmless.
  assign en_clear = late_gated | ~awake;

  always_ff @(posedge start or posedge en_clear)
    if (en_clear) en_flop <= 1'b0;
    else          en_flop <= en_flop | armed;

  // RE-ARM
  // Re-arm is set at the capture and held until EN rises. It holds the ring
  // preset and the counter clear, and while it stands no START has been
  // converted. It is kept as two toggles, so that each flop has one clock and
  // one asynchronous control: capture makes them differ, EN rising makes
  // them agree. The capture comes on STOP_CAP rising, a few ns after the freeze, so
  // the starve bias recovers from the preset's kick while the window is still closed.
  always_ff @(posedge cap_gated or negedge awake)
    if (!awake) capture_toggle <= 1'b1;
    else        capture_toggle <= ~start_toggle;

  always_ff @(posedge en_flop or negedge awake)
    if (!awake) start_toggle <= 1'b0;
    else        start_toggle <= capture_toggle;

  assign rearm = capture_toggle ^ start_toggle;

  // TEST VOIDS THE WINDOW
  // TEST high at any time between the opening of a window and its capture voids that window,
  // because the free-running ring, and the preset after it, spoil any conversion in it. TEST
  // rising sets the flag, and the next window opening with TEST low clears it, so a TEST pulse
  // that ends between a capture and the next opening voids nothing. Two toggles again.
  always_ff @(posedge free_run or negedge awake)
    if (!awake) test_set <= 1'b0;
    else        test_set <= ~test_clear;

  always_ff @(negedge closed or negedge awake)
    if (!awake)         test_clear <= 1'b0;
    else if (!free_run) test_clear <= test_set;

  assign test_seen = test_set ^ test_clear;

  // RING CONTROL
  // The ring stays enabled while it is preset, so its branch nodes sit at their running bias
  // and every conversion starts from the same condition. The preset devices overpower the
  // three starved branches of a stage.
  assign run         = en_flop | free_run;
  assign en          = run | (pre & awake);
  assign en_b        = ~en;
  assign pre         = rearm & ~free_run;
  assign pre_b       = ~pre;
  assign count_clear = pre | ~awake;

  // OUTPUT REGISTER
  // Loaded on STOP_CAP rising, from the ring state frozen since STOP_LATE rose. Re-arm
  // rises on the same edge, but its counter clear and ring preset reach the
  // decoder inputs only after a clock-to-Q, an XOR and a reset or preset delay.
  // With a STOP high phase shorter than the capture tap the window opens on the same edge,
  // but the TEST flag clears only through the pending flop, the closed gates and its own
  // flop, well after this register has read it.
  assign converted = ~rearm & ~test_seen;

  always_ff @(posedge cap_gated or negedge awake)
    if (!awake) begin
      code <= '0;
      hit  <= 1'b0;
      ovf  <= 1'b0;
    end else begin
      code <= converted ? code_next : '0;
      hit  <= converted;
      ovf  <= converted & overflow_next;
    end

endmodule
