// One count of the divider's fast counter: clear, count for a window, read once static.
// A start while a count runs stops it and starts over, clearing once CNTEN is low.
module fine_count (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       active,
  input  logic       start,
  input  logic [4:0] settle,
  input  logic [9:0] window_last,
  input  logic [9:0] cnt,
  output logic       cnten,
  output logic       cntclr,
  output logic       done,
  output logic [9:0] value
);

  typedef enum logic [2:0] {
    STOPPED  = 3'd0,
    SETTLING = 3'd1,
    ARMED    = 3'd2,
    COUNTING = 3'd3,
    READING  = 3'd4
  } phase_t;

  // The count bits are static once CNTEN is low: wait two cycles, then two synchroniser flops.
  localparam logic [9:0] READ_CYCLES = 10'd4;

  phase_t     phase, phase_next;
  logic [9:0] timer, timer_next;
  logic [9:0] cnt_meta, cnt_sync;
  logic       done_next;
  logic [9:0] value_next;

  // Sequence
  always_comb begin
    phase_next = phase;
    timer_next = timer + 10'd1;
    done_next  = 1'b0;
    value_next = value;

    case (phase)
      STOPPED: begin
        timer_next = '0;
        if (start) phase_next = SETTLING;
      end
      SETTLING: begin
        if (timer >= {5'b00000, settle} - 10'd1) begin
          phase_next = ARMED;
          timer_next = '0;
        end
      end
      ARMED: begin
        phase_next = COUNTING;
        timer_next = '0;
      end
      COUNTING: begin
        if (timer == window_last) begin
          phase_next = READING;
          timer_next = '0;
        end
      end
      READING: begin
        if (timer == READ_CYCLES - 10'd1) begin
          phase_next = STOPPED;
          timer_next = '0;
          done_next  = 1'b1;
          value_next = cnt_sync;
        end
      end
      default: phase_next = STOPPED;
    endcase

    if (start) begin
      phase_next = SETTLING;
      timer_next = '0;
      done_next  = 1'b0;
    end

    if (!active) begin
      phase_next = STOPPED;
      timer_next = '0;
      done_next  = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase    <= STOPPED;
      timer    <= '0;
      done     <= 1'b0;
      value    <= '0;
      cnten    <= 1'b0;
      cntclr   <= 1'b1;
      cnt_meta <= '0;
      cnt_sync <= '0;
    end else begin
      phase    <= phase_next;
      timer    <= timer_next;
      done     <= done_next;
      value    <= value_next;
      cnten    <= phase_next == COUNTING;
      // CNTCLR rises only once CNTEN is already low (a count stopped or restarted early).
      cntclr   <= (phase_next == STOPPED || phase_next == SETTLING) && phase != COUNTING;
      cnt_meta <= cnt;
      cnt_sync <= cnt_meta;
    end
  end

endmodule
