// Wrapper of ms_logic for the d_cosim model of ngspice.
`timescale 10ps / 10ps

// The Icarus shim reports an analog step rejected more than one tick back as a time reversal,
// and ngspice rejects steps of a few ps while the ring runs. A 10 ps tick keeps those reports
// away, at the cost of 10 ps (0.08 LSB) of event quantisation.

// d_cosim maps the first node of each port list to the most significant bit.
module ms_cosim (
    input  logic [17:0] inputs,         // STOP STOP_LATE STOP_CAP RST_N PU PUD TEST START Q0 Q0_COUNT Q1..Q8
    output logic [17:0] outputs         // EN ENB PRE PREB CODE0..CODE10 HIT OVF MSB
);

  logic [10:0] code;

  ms_logic logic_top (
      .STOP    (inputs[17]),
      .STOP_LATE(inputs[16]),
      .STOP_CAP(inputs[15]),
      .RST_N   (inputs[14]),
      .PU      (inputs[13]),
      .PUD     (inputs[12]),
      .TEST    (inputs[11]),
      .START   (inputs[10]),
      .Q0      (inputs[9]),
      .Q0_COUNT(inputs[8]),
      .Q1      (inputs[7]),
      .Q2      (inputs[6]),
      .Q3      (inputs[5]),
      .Q4      (inputs[4]),
      .Q5      (inputs[3]),
      .Q6      (inputs[2]),
      .Q7      (inputs[1]),
      .Q8      (inputs[0]),
      .EN      (outputs[17]),
      .ENB     (outputs[16]),
      .PRE     (outputs[15]),
      .PREB    (outputs[14]),
      .CODE    (code),
      .HIT     (outputs[2]),
      .OVF     (outputs[1]),
      .MSB     (outputs[0])
  );

  for (genvar k = 0; k < 11; k++) begin : code_bit
    assign outputs[13 - k] = code[k];
  end

endmodule
