// Ring state decoding, coarse correction and result forming.
module ms_decode (
    input  logic [8:0]  ring,           // Q8..Q0, phase copy of Q0
    input  logic [5:0]  count,
    input  logic        carry,
    input  logic        toggle,
    output logic [4:0]  fine,
    output logic [10:0] code,
    output logic        overflow
);

  localparam logic [10:0] FULL_SCALE = 11'd1151;

  // RING STATES
  // State n has Qk high when (20 n - 200 k) mod 360 < 180. Q0 rises into
  // state 0 and falls into state 9.
  function automatic logic [8:0] state_pattern(input logic [4:0] n);
    case (n)
      5'd0:  state_pattern = 9'b010101011;
      5'd1:  state_pattern = 9'b010101001;
      5'd2:  state_pattern = 9'b010101101;
      5'd3:  state_pattern = 9'b010100101;
      5'd4:  state_pattern = 9'b010110101;
      5'd5:  state_pattern = 9'b010010101;
      5'd6:  state_pattern = 9'b011010101;
      5'd7:  state_pattern = 9'b001010101;
      5'd8:  state_pattern = 9'b101010101;
      5'd9:  state_pattern = 9'b101010100;
      5'd10: state_pattern = 9'b101010110;
      5'd11: state_pattern = 9'b101010010;
      5'd12: state_pattern = 9'b101011010;
      5'd13: state_pattern = 9'b101001010;
      5'd14: state_pattern = 9'b101101010;
      5'd15: state_pattern = 9'b100101010;
      5'd16: state_pattern = 9'b110101010;
      default: state_pattern = 9'b010101010;
    endcase
  endfunction

  // A node frozen mid-swing can leave a pattern outside the table. It is
  // read as the nearest state by Hamming distance, the lowest state on a tie.
  // The choice is tabulated at elaboration, so that synthesis sees a plain
  // nine-input function rather than eighteen distance sums.
  function automatic logic [4:0] nearest_state(input logic [8:0] pattern);
    logic [3:0] best;
    logic [3:0] distance;
    best = 4'd10;
    nearest_state = 5'd0;
    for (int n = 0; n < 18; n++) begin
      distance = 4'($countones(pattern ^ state_pattern(5'(n))));
      if (distance < best) begin
        best = distance;
        nearest_state = 5'(n);
      end
    end
  endfunction

  function automatic logic [2559:0] build_fine_table();
    for (int pattern = 0; pattern < 512; pattern++)
      build_fine_table[5 * pattern +: 5] = nearest_state(9'(pattern));
  endfunction

  localparam logic [2559:0] FINE_TABLE = build_fine_table();

  assign fine = FINE_TABLE[5 * ring +: 5];

  // COARSE CORRECTION
  // The counter and the phase register read Q0 through separate buffers, so a
  // freeze on a Q0 rise can leave the count one off the fine state. Near that
  // rise (fine 14..17 and 0..4) the Q0-fall parity is settled and gives the
  // expected count parity. Elsewhere no Q0 rise is near and the count stands.
  logic       early;
  logic       late;
  logic       parity_error;
  logic [7:0] raw;
  logic [7:0] coarse;

  assign early        = fine <= 5'd4;
  assign late         = fine >= 5'd14;
  assign parity_error = count[0] ^ toggle ^ late;
  assign raw          = {1'b0, carry, count};

  always_comb
    if (early && parity_error)                 coarse = raw + 8'd1;
    else if (late && parity_error && raw != 0) coarse = raw - 8'd1;
    else                                       coarse = raw;

  // RESULT
  assign overflow = coarse >= 8'd64;
  assign code     = overflow ? FULL_SCALE : 11'(coarse[5:0]) * 11'd18 + 11'(fine);

endmodule
