// Lock and loss of lock from FB minus REF, summed across windows without clearing.
module lock_detect (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        active,
  input  logic [11:0] fb_count,
  input  logic [7:0]  lockwin,
  output logic        lock,
  output logic        lol
);

  localparam logic [7:0] SHORTEST_WINDOW = 8'd8;
  localparam logic [2:0] GOOD_WINDOWS = 3'd4;

  logic [7:0]  window_len;
  logic [7:0]  timer;
  logic [11:0] fb_start;
  logic [2:0]  good;

  // Sum of FB minus REF since the reference point (the start of a good run, or lock)
  logic signed [1:0] drift;

  logic [11:0]        window_count;
  logic signed [13:0] error;
  logic signed [13:0] drift_sum;
  logic               window_end;
  logic               window_ok;
  logic               drift_ok;

  assign window_len   = lockwin < SHORTEST_WINDOW ? SHORTEST_WINDOW : lockwin;
  assign window_count = fb_count - fb_start;
  assign error        = $signed({2'b00, window_count}) - $signed({6'b000000, window_len});
  assign drift_sum    = error + 14'(drift);
  assign window_end   = timer == window_len - 8'd1;
  assign window_ok    = error >= -14'sd1 && error <= 14'sd1;
  assign drift_ok     = drift_sum >= -14'sd1 && drift_sum <= 14'sd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      timer    <= '0;
      fb_start <= '0;
      good     <= '0;
      drift    <= '0;
      lock     <= 1'b0;
      lol      <= 1'b0;
    end else if (!active) begin
      timer    <= '0;
      fb_start <= fb_count;
      good     <= '0;
      drift    <= '0;
      lock     <= 1'b0;
      lol      <= 1'b0;
    end else begin
      lol <= 1'b0;
      if (!window_end) begin
        timer <= timer + 8'd1;
      end else begin
        timer    <= '0;
        fb_start <= fb_count;

        if (window_ok && drift_ok) begin
          drift <= drift_sum[1:0];
          if (!lock) begin
            if (good == GOOD_WINDOWS - 3'd1) begin
              // The sum at lock is the new reference for loss of lock.
              lock  <= 1'b1;
              good  <= '0;
              drift <= '0;
            end else begin
              good <= good + 3'd1;
            end
          end
        end else begin
          good  <= '0;
          drift <= '0;
          if (lock) begin
            lock <= 1'b0;
            lol  <= 1'b1;
          end
        end
      end
    end
  end

endmodule
