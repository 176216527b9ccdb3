// Lock and loss of lock. FB is counted against REF in windows whose sum is carried across
// windows, so a slow slip shows as a growing sum. Lock needs seven good windows in a row, and the
// last four are also gated as one fast count of the first divider cell, which resolves a fraction
// of Tref; a failed fast count starts another over the next four. Once locked, only the FB rule runs.
module lock_detect (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        active,
  input  logic [11:0] fb_count,
  input  logic [7:0]  lockwin,
  input  logic [3:0]  half_ratio,
  input  logic        fine_done,
  input  logic [9:0]  fine_value,
  output logic        fine_start,
  output logic [9:0]  fine_last,
  output logic        counting,
  output logic        lock,
  output logic        lol
);

  localparam logic [7:0] SHORTEST_WINDOW = 8'd8;
  // Good windows before a check: the phase tail after a pull-in decays with R1 C1 (574 ns at ss)
  localparam logic [1:0] LEAD_WINDOWS = 2'd3;
  localparam logic [1:0] LAST_CHECK_WINDOW = 2'd3;  // four windows a check

  // A check's cycles lost to the fast count's clear, arm and read
  localparam logic [9:0] CHECK_OVERHEAD = 10'd10;

  logic [7:0]  window_len;
  logic [7:0]  timer;
  logic [11:0] fb_start;

  // Sum of FB minus REF since the reference point (the start of a good run, or lock)
  logic signed [1:0] drift;

  // Good windows before a check, then the fast-count check over four windows
  logic [1:0] lead;
  logic       checking;
  logic [1:0] check_window;
  logic [9:0] expected;
  logic [2:0] tolerance;
  logic       fine_ready;
  logic       fine_pass;

  logic [7:0]         window_len_next;
  logic [11:0]        window_count;
  logic signed [13:0] error;
  logic signed [13:0] drift_sum;
  logic               window_end;
  logic               window_good;
  logic               check_end;
  logic               declare;
  logic               new_check;
  logic [9:0]         gate_last;
  logic [9:0]         expected_next;
  logic signed [9:0]  fine_error;
  logic               fine_ok;

  // FB rule
  assign window_len_next = lockwin < SHORTEST_WINDOW ? SHORTEST_WINDOW : lockwin;
  assign window_count    = fb_count - fb_start;
  assign error           = $signed({2'b00, window_count}) - $signed({6'b000000, window_len});
  assign drift_sum       = error + 14'(drift);
  assign window_end      = timer >= window_len - 8'd1;
  assign window_good     = error >= -14'sd1 && error <= 14'sd1 && drift_sum >= -14'sd1 && drift_sum <= 14'sd1;

  // Fast-count rule: the first cell gives half_ratio (N/2 rounded down) pulses a FB period.
  assign gate_last     = {window_len_next, 2'b00} - CHECK_OVERHEAD - 10'd1;
  assign expected_next = 10'(half_ratio) * (gate_last + 10'd1);
  assign fine_error    = $signed(fine_value - expected);
  assign fine_ok       = fine_error >= -$signed({7'b0000000, tolerance}) &&
                         fine_error <= $signed({7'b0000000, tolerance});

  assign check_end = window_end && window_good && !lock && checking && check_window == LAST_CHECK_WINDOW;
  assign declare   = check_end && fine_ready && fine_pass;
  assign new_check = (check_end && !declare) ||
                     (window_end && window_good && !lock && !checking && lead == LEAD_WINDOWS - 2'd1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_len   <= SHORTEST_WINDOW;
      timer        <= '0;
      fb_start     <= '0;
      drift        <= '0;
      lead         <= '0;
      checking     <= 1'b0;
      check_window <= '0;
      expected     <= '0;
      tolerance    <= '0;
      fine_ready   <= 1'b0;
      fine_pass    <= 1'b0;
      fine_start   <= 1'b0;
      fine_last    <= '0;
      counting     <= 1'b0;
      lock         <= 1'b0;
      lol          <= 1'b0;
    end else if (!active) begin
      window_len   <= window_len_next;
      timer        <= '0;
      fb_start     <= fb_count;
      drift        <= '0;
      lead         <= '0;
      checking     <= 1'b0;
      check_window <= '0;
      fine_ready   <= 1'b0;
      fine_pass    <= 1'b0;
      fine_start   <= 1'b0;
      counting     <= 1'b0;
      lock         <= 1'b0;
      lol          <= 1'b0;
    end else begin
      lol        <= 1'b0;
      fine_start <= 1'b0;

      if (fine_done && counting) begin
        fine_ready <= 1'b1;
        fine_pass  <= fine_ok;
      end

      // Window length latched at the window's start, so a write lands at the next window.
      if (!window_end) begin
        timer <= timer + 8'd1;
      end else begin
        timer      <= '0;
        fb_start   <= fb_count;
        window_len <= window_len_next;
        if (window_good) begin
          drift <= drift_sum[1:0];
          if (!lock && !checking && lead != LEAD_WINDOWS - 2'd1) lead <= lead + 2'd1;
          if (!lock && checking && check_window != LAST_CHECK_WINDOW) check_window <= check_window + 2'd1;
        end else begin
          drift    <= '0;
          lead     <= '0;
          checking <= 1'b0;
          counting <= 1'b0;
          if (lock) begin
            lock <= 1'b0;
            lol  <= 1'b1;
          end
        end
      end

      // The sum at lock is the new reference for loss of lock.
      if (declare) begin
        lock     <= 1'b1;
        drift    <= '0;
        lead     <= '0;
        checking <= 1'b0;
        counting <= 1'b0;
      end

      if (new_check) begin
        checking     <= 1'b1;
        check_window <= '0;
        fine_start   <= 1'b1;
        fine_last    <= gate_last;
        expected     <= expected_next;
        tolerance    <= 3'(({1'b0, half_ratio} + 5'd1) >> 2);
        fine_ready   <= 1'b0;
        counting     <= 1'b1;
      end
    end
  end

endmodule
