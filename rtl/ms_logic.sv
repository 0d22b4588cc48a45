// Conversion logic of the merit-stamp timing channel.
module ms_logic (
    input  logic        STOP,
    input  logic        STOP_LATE,      // STOP through ms_stop_delay, freeze
    input  logic        STOP_CAP,       // STOP through ms_stop_delay, capture
    input  logic        RST_N,
    input  logic        PU,
    input  logic        PUD,
    input  logic        TEST,
    input  logic        START,
    input  logic        Q0,             // phase register copy
    input  logic        Q0_COUNT,       // counter clock copy
    input  logic        Q1,
    input  logic        Q2,
    input  logic        Q3,
    input  logic        Q4,
    input  logic        Q5,
    input  logic        Q6,
    input  logic        Q7,
    input  logic        Q8,
    output logic        EN,
    output logic        ENB,
    output logic        PRE,
    output logic        PREB,
    output logic [10:0] CODE,
    output logic        HIT,
    output logic        OVF,
    output logic        MSB
);

  logic [8:0]  ring;
  (* keep *) logic [8:0] ring_held;
  (* keep *) logic [5:0] count_held;
  (* keep *) logic carry_held;
  (* keep *) logic toggle_held;
  logic        ring_clock;
  logic        run;
  logic        count_clear;
  logic [5:0]  count;
  logic        carry;
  logic        toggle;
  logic [4:0]  fine;
  logic [10:0] code_next;
  logic        overflow_next;

  assign ring = {Q8, Q7, Q6, Q5, Q4, Q3, Q2, Q1, Q0};
  assign MSB  = count[5];

  // DECODER INPUT GATING
  // The decoder sees the ring and the count only while the ring is not
  // running, when they are frozen or preset. Otherwise a few hundred gates would toggle at the
  // ring rate through every conversion and every TEST run.
  assign ring_held   = run ? '0 : ring;
  assign count_held  = run ? '0 : count;
  assign carry_held  = ~run & carry;
  assign toggle_held = ~run & toggle;

  ms_ctrl ctrl (
      .stop         (STOP),
      .stop_late    (STOP_LATE),
      .stop_cap     (STOP_CAP),
      .rst_n        (RST_N),
      .pu           (PU),
      .pud          (PUD),
      .test         (TEST),
      .start        (START),
      .q0_count     (Q0_COUNT),
      .ring         (ring_held),
      .count_zero   (count_held == 6'd0),
      .code_next    (code_next),
      .overflow_next(overflow_next),
      .ring_clock   (ring_clock),
      .count_clear  (count_clear),
      .run          (run),
      .en           (EN),
      .en_b         (ENB),
      .pre          (PRE),
      .pre_b        (PREB),
      .code         (CODE),
      .hit          (HIT),
      .ovf          (OVF)
  );

  ms_count counter (
      .ring_clock(ring_clock),
      .clear     (count_clear),
      .count     (count),
      .carry     (carry),
      .toggle    (toggle)
  );

  ms_decode decoder (
      .ring    (ring_held),
      .count   (count_held),
      .carry   (carry_held),
      .toggle  (toggle_held),
      .fine    (fine),
      .code    (code_next),
      .overflow(overflow_next)
  );

endmodule
