// Self-checking testbench of ms_logic around a behavioural ring.
`timescale 1ps / 1ps

module ms_logic_tb #(
    parameter real LATE = 8_030.0,      // ms_stop_delay, STOP to the freeze and the window opening
    parameter real CAP  = 4_010.0,      // ms_stop_delay, the freeze to the capture
    parameter real HIGH = 10_000.0      // STOP high phase
);

  localparam real PERIOD = 160_000.0;   // STOP at 6.25 MHz
  localparam real OPEN   = LATE + ((HIGH > CAP) ? HIGH : CAP);   // STOP rising to the window opening
  localparam real LSB    = 120.0;

  logic        STOP  = 1'b0;
  logic        STOP_LATE = 1'b0;
  logic        STOP_CAP = 1'b0;
  logic        RST_N = 1'b1;
  logic        PU    = 1'b1;
  logic        PUD   = 1'b1;
  logic        TEST  = 1'b0;
  logic        START = 1'b0;
  wire  [8:0]  q;
  wire         q0_count;
  wire         EN, ENB, PRE, PREB, HIT, OVF, MSB;
  wire  [10:0] CODE;

  int failures = 0;
  int checks   = 0;

  // DEVICE AND RING
  ms_logic dut (
      .STOP(STOP), .STOP_LATE(STOP_LATE), .STOP_CAP(STOP_CAP), .RST_N(RST_N), .PU(PU), .PUD(PUD), .TEST(TEST), .START(START),
      .Q0(q[0]), .Q0_COUNT(q0_count), .Q1(q[1]), .Q2(q[2]), .Q3(q[3]), .Q4(q[4]),
      .Q5(q[5]), .Q6(q[6]), .Q7(q[7]), .Q8(q[8]),
      .EN(EN), .ENB(ENB), .PRE(PRE), .PREB(PREB), .CODE(CODE), .HIT(HIT), .OVF(OVF), .MSB(MSB)
  );

  ms_ring_model ring (.en(EN), .pre(PRE), .q(q), .q0_count(q0_count));

  // STOP CLOCK
  initial begin
    #(PERIOD);
    forever begin
      STOP = 1'b1;
      #(HIGH);
      STOP = 1'b0;
      #(PERIOD - HIGH);
    end
  end

  always @(STOP) STOP_LATE <= #(LATE) STOP;
  always @(STOP_LATE) STOP_CAP <= #(CAP) STOP_LATE;

  // WATCHDOG
  initial begin
    #(200_000_000);
    $display("FAIL watchdog: the sequence stalled");
    $display("failures = %0d", failures + 1);
    $fatal(1, "ms_logic testbench stalled");
  end

  // CHECKS
  task automatic expect_true(input string name, input bit condition, input string detail);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s at %0t ps", name, detail, $realtime);
    end
  endtask

  task automatic expect_result(input string name, input bit hit, input int code, input bit ovf);
    expect_true(name, HIT === hit && CODE === 11'(code) && OVF === ovf,
                $sformatf("HIT %b CODE %0d OVF %b, expected %b %0d %b", HIT, CODE, OVF, hit, code, ovf));
  endtask

  // States completed between EN rising and the freeze, for a run of the ring.
  function automatic int steps(input real interval);
    int n = $rtoi(interval / LSB);
    if (n * LSB >= interval) n = n - 1;
    return n;
  endfunction

  // The ring runs from START to the delayed STOP.
  task automatic expect_interval(input string name, input real interval);
    int n = steps(interval + LATE);
    if (n >= 1152) expect_result(name, 1'b1, 1151, 1'b1);
    else           expect_result(name, 1'b1, n, 1'b0);
  endtask

  // WINDOW HELPERS
  real window_open;                     // last STOP falling edge

  task automatic next_window();
    @(negedge STOP);
    window_open = $realtime;
  endtask

  function automatic real stop_rise();
    return window_open + PERIOD - HIGH;
  endfunction

  // START edges are queued and applied in time order by one process, because
  // Icarus gives join_none processes forked in an automatic task the
  // arguments of the last call.
  real  edge_time [$];
  logic edge_level [$];
  event edge_added;

  task automatic pulse_at(input real at, input real width);
    edge_time.push_back(at);
    edge_level.push_back(1'b1);
    edge_time.push_back(at + width);
    edge_level.push_back(1'b0);
    -> edge_added;
  endtask

  initial begin : start_source
    int first;
    forever begin
      if (edge_time.size() == 0) begin
        @(edge_added);
      end else begin
        first = 0;
        foreach (edge_time[i]) if (edge_time[i] < edge_time[first]) first = i;
        if (edge_time[first] <= $realtime) begin
          START = edge_level[first];
          edge_time.delete(first);
          edge_level.delete(first);
        end else begin
          fork
            #(edge_time[first] - $realtime);
            @(edge_added);
          join_any
          disable fork;
        end
      end
    end
  end

  // One TEST pulse at a time, applied by its own process, so that it may run past the STOP
  // fall that capture() waits for.
  real  test_rise;
  real  test_fall;
  event test_added;

  task automatic test_pulse_at(input real at, input real width);
    test_rise = at;
    test_fall = at + width;
    -> test_added;
  endtask

  initial begin : test_source
    forever begin
      @(test_added);
      #(test_rise - $realtime) TEST = 1'b1;
      #(test_fall - $realtime) TEST = 1'b0;
    end
  end

  // Wait for the window to be captured and closed, then settle. With a short STOP high phase
  // STOP_LATE falls before STOP_CAP rises.
  task automatic capture();
    next_window();
    fork
      @(negedge STOP_LATE);
      @(posedge STOP_CAP);
    join
    #(1000);
  endtask

  task automatic convert(input string name, input real interval, input real skew);
    next_window();
    ring.count_skew = skew;
    pulse_at(stop_rise() - interval, 2000.0);
    capture();
    expect_interval(name, interval);
    ring.count_skew = 0.0;
  endtask

  task automatic empty_window(input string name);
    next_window();
    capture();
    expect_result(name, 1'b0, 0, 1'b0);
  endtask

  // DECODER REFERENCE
  logic [8:0]  unit_ring;
  logic [5:0]  unit_count;
  logic        unit_carry;
  logic        unit_toggle;
  wire  [4:0]  unit_fine;
  wire  [10:0] unit_code;
  wire         unit_overflow;

  ms_decode unit (
      .ring(unit_ring), .count(unit_count), .carry(unit_carry), .toggle(unit_toggle),
      .fine(unit_fine), .code(unit_code), .overflow(unit_overflow)
  );

  function automatic logic [8:0] state_pattern(input int n);
    for (int k = 0; k < 9; k++)
      state_pattern[k] = ((((20 * n - 200 * k) % 360) + 360) % 360) < 180;
  endfunction

  function automatic int nearest(input logic [8:0] pattern);
    logic [8:0] state;
    int best = 100;
    int found = 0;
    for (int n = 0; n < 18; n++) begin
      int distance = 0;
      state = state_pattern(n);
      for (int k = 0; k < 9; k++) distance += pattern[k] != state[k];
      if (distance < best) begin
        best  = distance;
        found = n;
      end
    end
    return found;
  endfunction

  // Apply a frozen position: coarse count and fine state as the phase copy
  // reads them, with the counter copy off by count_offset and the Q0-fall
  // flop off by toggle_offset.
  task automatic unit_case(input string name, input int coarse, input int fine, input int count_offset,
                           input int toggle_offset);
    int raw    = coarse + count_offset;
    int falls  = coarse + (fine >= 9) + toggle_offset;
    int want   = 18 * coarse + fine;
    unit_ring   = state_pattern(fine);
    unit_count  = 6'(raw);
    unit_carry  = raw >= 64;
    unit_toggle = falls[0];
    #(10);
    if (want >= 1152) expect_true(name, unit_code === 11'd1151 && unit_overflow === 1'b1,
                                  $sformatf("coarse %0d fine %0d: code %0d ovf %b", coarse, fine, unit_code, unit_overflow));
    else expect_true(name, unit_code === 11'(want) && unit_overflow === 1'b0,
                     $sformatf("coarse %0d fine %0d count %0d toggle %0d: code %0d ovf %b, expected %0d",
                               coarse, fine, raw, falls, unit_code, unit_overflow, want));
  endtask

  task automatic check_decoder();
    for (int pattern = 0; pattern < 512; pattern++) begin
      unit_ring = 9'(pattern);
      #(10);
      expect_true("fine decode", unit_fine === 5'(nearest(9'(pattern))),
                  $sformatf("pattern %b: fine %0d, expected %0d", pattern[8:0], unit_fine, nearest(9'(pattern))));
    end

    for (int coarse = 0; coarse < 64; coarse++)
      for (int fine = 0; fine < 18; fine++) begin
        unit_case("consistent", coarse, fine, 0, 0);

        // The counter copy missed a Q0 rise that the phase copy saw.
        if (fine <= 4 && coarse >= 1) unit_case("counter late", coarse, fine, -1, 0);

        // The counter copy saw a Q0 rise that the phase copy did not.
        if (fine >= 14) unit_case("counter early", coarse, fine, 1, 0);

        // The Q0-fall flop disagrees with the phase copy near fine 9.
        if (fine >= 5 && fine <= 8) unit_case("fall early", coarse, fine, 0, 1);
        if (fine >= 9 && fine <= 13) unit_case("fall late", coarse, fine, 0, -1);
      end

    // Past full scale, the counter copy late or early on the 64th rise.
    for (int fine = 0; fine <= 4; fine++) unit_case("full scale, counter late", 64, fine, -1, 0);
    for (int fine = 0; fine <= 4; fine++) unit_case("full scale", 64, fine, 0, 0);
    for (int fine = 14; fine < 18; fine++) unit_case("full scale, counter early", 63, fine, 1, 0);
  endtask

  // SEQUENCE
  real INTERVALS_NS [13] = '{2.0, 5.0, 10.0, 20.0, 33.0, 47.0, 60.0, 75.5, 90.0, 100.0, 115.0, 130.0, 137.0};
  // The shortest run is the delay, so the first carries checked are at 161 and 179, in reach
  // of delays up to 19 ns.
  int  CARRY_CODES [10]  = '{161, 162, 179, 180, 575, 576, 1133, 1134, 1150, 1151};
  int  RISE_STATES [4]   = '{162, 576, 1134, 1152};
  int  FALL_STATES [3]   = '{171, 585, 1143};

  initial begin
    real t;

    check_decoder();

    // Reset in the first window.
    #(20_000) RST_N = 1'b0;
    #(20_000) RST_N = 1'b1;
    capture();
    expect_result("after reset", 1'b0, 0, 1'b0);
    expect_true("preset after reset", PRE === 1'b1 && EN === 1'b1 && PREB === 1'b0 && ENB === 1'b0,
                $sformatf("EN %b PRE %b", EN, PRE));

    // Intervals across the range, half an LSB off the state edges.
    foreach (INTERVALS_NS[i])
      convert($sformatf("interval %.1f ns", INTERVALS_NS[i]), INTERVALS_NS[i] * 1000.0 + 0.5 * LSB, 0.0);

    // Coarse carries, with both Q0 copies in step and skewed by 40 ps.
    foreach (CARRY_CODES[i])
      convert($sformatf("code %0d", CARRY_CODES[i]), (CARRY_CODES[i] + 0.5) * LSB - LATE, 0.0);
    foreach (RISE_STATES[i]) begin
      // Freeze 20 ps after the phase copy rose and before the counter copy did.
      convert($sformatf("counter late at %0d", RISE_STATES[i]), RISE_STATES[i] * LSB + 20.0 - LATE, 40.0);
      // Freeze 20 ps before the phase copy rose and after the counter copy did.
      convert($sformatf("counter early at %0d", RISE_STATES[i]), RISE_STATES[i] * LSB - 20.0 - LATE, -40.0);
    end
    foreach (FALL_STATES[i]) begin
      convert($sformatf("fall late at %0d", FALL_STATES[i]), FALL_STATES[i] * LSB + 20.0 - LATE, 40.0);
      convert($sformatf("fall early at %0d", FALL_STATES[i]), FALL_STATES[i] * LSB - 20.0 - LATE, -40.0);
    end

    // The counter copy of Q0 creeps high 3 ns after a freeze just past a Q0 fall.
    ring.freeze_creep = 3000.0;
    convert("counter copy creeping after the freeze", (20 * 18 + 9.5) * LSB - LATE, 0.0);
    ring.freeze_creep = 0.0;

    // No START gives HIT 0 and CODE 0.
    empty_window("no start");

    // A START after STOP rises and before the capture sets nothing, whether the delay is
    // shorter or longer than the high phase.
    next_window();
    pulse_at(stop_rise() + 2000.0, 1000.0);
    capture();
    expect_result("start while STOP is high", 1'b0, 0, 1'b0);

    next_window();
    pulse_at(stop_rise() + HIGH + 1000.0, 1000.0);
    capture();
    expect_result("start between STOP falling and the capture", 1'b0, 0, 1'b0);
    capture();
    expect_result("window after a START before the capture", 1'b0, 0, 1'b0);

    if (CAP + 1000.0 < HIGH) begin
      next_window();
      pulse_at(stop_rise() + LATE + CAP + 1000.0, 1000.0);
      capture();
      expect_result("start between the capture and STOP_LATE falling", 1'b0, 0, 1'b0);
      capture();
      expect_result("window after a START before the window opened", 1'b0, 0, 1'b0);
    end

    // A STOP high phase shorter than the capture tap: STOP_LATE falls first.
    if (HIGH + 500.0 < CAP) begin
      next_window();
      pulse_at(stop_rise() + LATE + HIGH + 500.0, 1000.0);
      capture();
      expect_result("start after STOP_LATE falls, before the capture", 1'b0, 0, 1'b0);
      capture();
      expect_result("window after a START before the capture", 1'b0, 0, 1'b0);
    end

    // Past full scale, START 3 ns after the window opens.
    convert("past full scale", PERIOD - OPEN - 3000.0, 0.0);

    // A START between STOP falling and the capture is ignored, START just after re-arm converts.
    next_window();
    pulse_at(stop_rise() - 50_000.0, 2000.0);
    pulse_at(stop_rise() + HIGH + 200.0, 1000.0);
    capture();
    expect_interval("conversion before a START in re-arm", 50_000.0);
    capture();
    expect_result("start during re-arm", 1'b0, 0, 1'b0);

    next_window();
    pulse_at(stop_rise() - 50_000.0, 2000.0);
    t = stop_rise() + OPEN + 1000.0;
    pulse_at(t, 1000.0);
    capture();
    expect_interval("conversion before a START after re-arm", 50_000.0);
    #(t + 60_060.0 - $realtime);
    expect_true("count after a START just after re-arm", dut.count === 6'(steps(60_060.0) / 18),
                $sformatf("count %0d, expected %0d", dut.count, steps(60_060.0) / 18));
    capture();
    expect_interval("start just after re-arm", PERIOD - OPEN - 1000.0);

    // A short interval right after a freeze at fine 13.
    next_window();
    pulse_at(stop_rise() - ((9 * 18 + 13.5) * LSB - LATE), 2000.0);
    pulse_at(stop_rise() + PERIOD - 2_060.0, 2000.0);
    capture();
    expect_interval("freeze at fine 13", (9 * 18 + 13.5) * LSB - LATE);
    capture();
    expect_interval("short interval after a freeze at fine 13", 2_060.0);

    // Two STARTs in one window, the first one counts.
    next_window();
    pulse_at(stop_rise() - 100_060.0, 2000.0);
    pulse_at(stop_rise() - 50_000.0, 2000.0);
    capture();
    expect_interval("two starts", 100_060.0);

    // START held across STOP falling sets nothing in the next window.
    next_window();
    pulse_at(stop_rise() - 5_060.0, 30_000.0);
    capture();
    expect_interval("start held, its own window", 5_060.0);
    capture();
    expect_result("start held across STOP falling", 1'b0, 0, 1'b0);

    next_window();
    pulse_at(stop_rise() - 5_060.0, 30_000.0);
    pulse_at(stop_rise() + HIGH + 60_060.0, 2000.0);
    capture();
    expect_interval("start held again, its own window", 5_060.0);
    capture();
    expect_interval("start after a held one", PERIOD - HIGH - 60_060.0);

    // Sleep in the middle of a conversion, with the count past 20.
    next_window();
    t = window_open + LATE + 3000.0;
    pulse_at(t, 2000.0);
    #(t + 50_000.0 - $realtime);
    expect_true("count before sleep", dut.count >= 20, $sformatf("count %0d", dut.count));
    PU  = 1'b0;
    PUD = 1'b0;
    #(1000);
    expect_true("sleep state", EN === 1'b0 && PRE === 1'b1 && HIT === 1'b0 && OVF === 1'b0 && CODE === 11'd0
                && dut.count === 6'd0, $sformatf("EN %b PRE %b HIT %b OVF %b CODE %0d count %0d",
                EN, PRE, HIT, OVF, CODE, dut.count));
    next_window();
    next_window();
    expect_true("asleep over STOP", EN === 1'b0 && PRE === 1'b1 && HIT === 1'b0 && CODE === 11'd0,
                $sformatf("EN %b PRE %b HIT %b CODE %0d", EN, PRE, HIT, CODE));

    // Wake, a false START before PUD, then a real one in the same window.
    #(5_000);
    PU = 1'b1;
    pulse_at($realtime + 30_000.0, 2000.0);
    #(60_000);
    PUD = 1'b1;
    pulse_at(stop_rise() - 50_060.0, 2000.0);
    capture();
    expect_interval("false start before PUD, then a real one", 50_060.0);
    convert("after wake", 88_000.0, 0.0);

    // False START alone before PUD.
    next_window();
    PU  = 1'b0;
    PUD = 1'b0;
    #(20_000);
    PU = 1'b1;
    pulse_at($realtime + 20_000.0, 2000.0);
    #(60_000);
    PUD = 1'b1;
    capture();
    expect_result("false start before PUD", 1'b0, 0, 1'b0);

    // Reset in the middle of a conversion.
    next_window();
    pulse_at(window_open + 20_000.0, 2000.0);
    #(60_000);
    RST_N = 1'b0;
    #(1000);
    expect_true("reset state", EN === 1'b0 && PRE === 1'b1 && HIT === 1'b0 && CODE === 11'd0 && dut.count === 6'd0,
                $sformatf("EN %b PRE %b HIT %b CODE %0d count %0d", EN, PRE, HIT, CODE, dut.count));
    #(1000);
    RST_N = 1'b1;
    capture();
    expect_result("window with reset", 1'b0, 0, 1'b0);
    convert("after reset", 70_000.0, 0.0);

    // TEST mode: MSB is high for 32 ring periods.
    next_window();
    TEST = 1'b1;
    #(1000);
    expect_true("test forces the ring", EN === 1'b1 && PRE === 1'b0, $sformatf("EN %b PRE %b", EN, PRE));
    begin
      real rise;
      @(posedge MSB) rise = $realtime;
      @(negedge MSB);
      expect_true("MSB high time", $realtime - rise == 32 * 18 * LSB,
                  $sformatf("%.1f ps, expected %.1f ps", $realtime - rise, 32 * 18 * LSB));
    end
    TEST = 1'b0;
    capture();
    convert("after test", 40_000.0, 0.0);

    // TEST raised in a live window voids it, HIT low and CODE 0, even when TEST falls before
    // the capture and the ring converts a START after it. Each is followed by a normal window.
    next_window();
    test_pulse_at(window_open - HIGH + OPEN + 5000.0, 5000.0);
    pulse_at(stop_rise() - 60_060.0, 2000.0);
    capture();
    expect_result("test before START", 1'b0, 0, 1'b0);
    convert("after test before START", 60_060.0, 0.0);

    next_window();
    pulse_at(stop_rise() - 60_060.0, 2000.0);
    test_pulse_at(stop_rise() - 30_000.0, 5000.0);
    capture();
    expect_result("test during a conversion", 1'b0, 0, 1'b0);
    convert("after test during a conversion", 60_060.0, 0.0);

    next_window();
    pulse_at(stop_rise() - 40_060.0, 2000.0);
    test_pulse_at(stop_rise() + 0.5 * LATE, 0.25 * LATE);
    capture();
    expect_result("test between STOP rising and the freeze", 1'b0, 0, 1'b0);
    convert("after test before the freeze", 40_060.0, 0.0);

    next_window();
    pulse_at(stop_rise() - 40_060.0, 2000.0);
    test_pulse_at(stop_rise() + LATE + 0.25 * CAP, 0.5 * CAP);
    capture();
    expect_result("test between the freeze and the capture", 1'b0, 0, 1'b0);
    convert("after test before the capture", 40_060.0, 0.0);

    // TEST high across the opening of a window voids it too.
    next_window();
    test_pulse_at(window_open - HIGH + OPEN - 1000.0, 3000.0);
    pulse_at(stop_rise() - 60_060.0, 2000.0);
    capture();
    expect_result("test across the window opening", 1'b0, 0, 1'b0);
    convert("after test across the opening", 60_060.0, 0.0);

    // A TEST pulse between a capture and the next opening voids neither window.
    if (HIGH > CAP + 2000.0) begin
      next_window();
      pulse_at(stop_rise() - 30_060.0, 2000.0);
      test_pulse_at(stop_rise() + LATE + CAP + 0.25 * (HIGH - CAP), 0.5 * (HIGH - CAP));
      capture();
      expect_interval("conversion before test after its capture", 30_060.0);
      convert("after test between capture and opening", 45_060.0, 0.0);
    end

    $display("%0d checks run", checks);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "ms_logic testbench failed");
    $finish;
  end

endmodule
