// Reset test of ms_logic: no output may be unknown once RST_N is released.
`timescale 1ps / 1ps

module ms_logic_reset_tb;

  localparam real PERIOD = 160_000.0;
  localparam real HIGH   = 10_000.0;
  localparam real LATE   = 8_000.0;     // ms_stop_delay
  localparam real CAP    = 4_000.0;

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
  wire  [17:0] outputs = {EN, ENB, PRE, PREB, CODE, HIT, OVF, MSB};

  logic [17:0] unknown = '0;            // bits seen unknown after release
  bit          released = 1'b0;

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
    #(PERIOD / 2);
    forever begin
      STOP = 1'b1;
      #(HIGH);
      STOP = 1'b0;
      #(PERIOD - HIGH);
    end
  end

  always @(STOP) STOP_LATE <= #(LATE) STOP;
  always @(STOP_LATE) STOP_CAP <= #(CAP) STOP_LATE;

  // MONITOR
  // Every output change is checked, and the outputs are also sampled each
  // 100 ps, so that an output stuck at x from release is caught too.
  always @(outputs)
    if (released) for (int k = 0; k < 18; k++) if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown[k] = 1'b1;

  initial forever begin
    #(100);
    if (released) for (int k = 0; k < 18; k++) if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown[k] = 1'b1;
  end

  // SEQUENCE
  initial begin
    int count;

    #(5_000) RST_N = 1'b0;
    #(20_000) RST_N = 1'b1;
    released = 1'b1;

    // One conversion, one empty window, a TEST burst and a sleep.
    #(PERIOD + 40_000) START = 1'b1;
    #(2_000) START = 1'b0;
    #(2 * PERIOD);
    TEST = 1'b1;
    #(100_000) TEST = 1'b0;
    #(PERIOD);
    PU  = 1'b0;
    PUD = 1'b0;
    #(PERIOD);
    PU = 1'b1;
    #(60_000) PUD = 1'b1;
    #(PERIOD);

    count = $countones(unknown);
    for (int k = 17; k >= 0; k--)
      if (unknown[k]) $display("FAIL output bit %0d (EN ENB PRE PREB CODE10..0 HIT OVF MSB, from 17) was unknown", k);
    $display("unknown_outputs = %0d", count);
    if (count != 0) $fatal(1, "ms_logic reset test failed");
    $finish;
  end

endmodule
