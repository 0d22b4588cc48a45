// Six-bit ripple counter on the ring clock, with its carry and Q0-fall flops.
module ms_count (
    input  logic       ring_clock,
    input  logic       clear,
    output logic [5:0] count,
    output logic       carry,          // count passed 63
    output logic       toggle          // toggles on every Q0 fall
);

  logic bit0;

  // RIPPLE STAGES
  always_ff @(posedge ring_clock or posedge clear)
    if (clear) bit0 <= 1'b0;
    else       bit0 <= ~bit0;

  assign count[0] = bit0;

  for (genvar k = 1; k < 6; k++) begin : stage
    logic value;

    always_ff @(negedge count[k-1] or posedge clear)
      if (clear) value <= 1'b0;
      else       value <= ~value;

    assign count[k] = value;
  end

  // CARRY OUT OF BIT 5
  always_ff @(negedge count[5] or posedge clear)
    if (clear) carry <= 1'b0;
    else       carry <= 1'b1;

  // Q0 FALL PARITY
  always_ff @(negedge ring_clock or posedge clear)
    if (clear) toggle <= 1'b0;
    else       toggle <= ~toggle;

endmodule
