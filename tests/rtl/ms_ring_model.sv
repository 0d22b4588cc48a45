// Behavioural model of the nine-stage ring seen through its node buffers.
`timescale 1ps / 1ps

module ms_ring_model (
    input  logic       en,
    input  logic       pre,
    output logic [8:0] q,               // Q8..Q0, phase copies
    output logic       q0_count         // counter copy of Q0
);

  real stage_delay  = 120.0;            // ps a state
  real preset_delay = 500.0;            // PRE high to preset pattern
  real count_skew   = 0.0;              // counter copy switches this much after the phase copy
  real freeze_creep = 0.0;              // a low counter copy rises this long after a freeze (0: never)

  int  state;
  wire run = en & ~pre;

  function automatic logic [8:0] pattern(input int n);
    for (int k = 0; k < 9; k++)
      pattern[k] = ((((20 * n - 200 * k) % 360) + 360) % 360) < 180;
  endfunction

  // Wait until an absolute time, or until the ring stops first.
  task automatic wait_running(input real deadline, output bit frozen);
    if (deadline > $realtime)
      fork
        #(deadline - $realtime);
        wait (!run);
      join_any
    disable fork;
    frozen = !run;
  endtask

  // A freeze stops a node swing, so a copy whose switching time falls after
  // the freeze keeps its old value. A skewed pair of Q0 copies can then
  // disagree, as two buffers with different thresholds do.
  initial begin : ring
    real  t0;
    real  t_phase;
    real  t_count;
    int   k;
    bit   frozen;
    logic [8:0] next;
    bit   q0_edge;

    state    = 0;
    q        = pattern(0);
    q0_count = q[0];
    forever begin
      wait (pre || run);
      if (pre) begin
        #(preset_delay);
        if (pre) begin
          state    = 0;
          q        = pattern(0);
          q0_count = q[0];
        end
        wait (!pre);
      end else begin
        t0     = $realtime;
        k      = 0;
        frozen = 0;
        while (!frozen) begin
          k       = k + 1;
          next    = pattern(state + 1);
          q0_edge = next[0] != q[0];
          t_phase = t0 + k * stage_delay;
          t_count = t_phase + count_skew;
          if (q0_edge && count_skew < 0) begin
            wait_running(t_count, frozen);
            if (!frozen) q0_count = next[0];
          end
          if (!frozen) begin
            wait_running(t_phase, frozen);
            if (!frozen) begin
              q     = next;
              state = (state + 1) % 18;
              if (q0_edge && count_skew == 0) q0_count = next[0];
            end
          end
          if (!frozen && q0_edge && count_skew > 0) begin
            wait_running(t_count, frozen);
            if (!frozen) q0_count = next[0];
          end
        end

        // A node frozen mid-swing can let the counter copy creep over its threshold.
        if (freeze_creep > 0.0 && !q0_count) begin
          fork : creep
            begin
              #(freeze_creep);
              q0_count = 1'b1;
            end
            wait (pre || run);
          join_any
          disable creep;
        end
      end
    end
  end

endmodule
