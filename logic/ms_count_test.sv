// Counter of ms_logic with the clock gating and clear it sees in TEST, for the trim bench.
module ms_count_test (
    input  logic       CLOCK,          // counter copy of Q0, buffered
    input  logic       RST_N,
    input  logic       PU,
    output logic [5:0] COUNT,
    output logic       CARRY,
    output logic       TOGGLE
);

  logic awake;

  // TEST MODE GATING
  // In TEST the preset is released as soon as the logic is awake, so the clear is ~awake.
  assign awake = PU & RST_N;

  ms_count counter (
      .ring_clock(CLOCK | ~awake),
      .clear     (~awake),
      .count     (COUNT),
      .carry     (CARRY),
      .toggle    (TOGGLE)
  );

endmodule
