// Control logic of the Pennant-clock PLL, clocked by REF.
// After enable it settles the bias, holds the loop filter at a preset tap, picks the VCO band by a
// binary search on the FB count and a neighbour check on the divider's fast counter, and sets the
// pump current from a loop-gain count before it releases the loop and watches for lock. Once
// locked, the window comparators on VCTRL step the load-bias DAC so that the loop follows drift.
// A register port on REF gives the host the codes, the status and a manual mode.
module pennant_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic       en,
  output logic [4:0] n,
  output logic [2:0] b,
  output logic [6:0] d,
  output logic [2:0] icp,
  output logic       preset,
  output logic [1:0] psel,
  output logic       pdrst,
  output logic       hold2,
  output logic       cnten,
  output logic       cntclr,
  output logic       fbyp,
  input  logic       fb,
  input  logic       vc_hi,
  input  logic       vc_lo,
  input  logic [9:0] cnt
);

  // Register addresses
  localparam logic [3:0] ADDR_CTRL       = 4'd0;
  localparam logic [3:0] ADDR_NDIV       = 4'd1;
  localparam logic [3:0] ADDR_BAND       = 4'd2;
  localparam logic [3:0] ADDR_DAC        = 4'd3;
  localparam logic [3:0] ADDR_ICP        = 4'd4;
  localparam logic [3:0] ADDR_STATUS     = 4'd5;
  localparam logic [3:0] ADDR_LOCKWIN    = 4'd6;
  localparam logic [3:0] ADDR_TRACKDWELL = 4'd7;
  localparam logic [3:0] ADDR_GAINREF    = 4'd8;
  localparam logic [3:0] ADDR_STATE      = 4'd9;

  // Sequencer timing in REF cycles
  localparam logic [9:0] BIAS_CYCLES    = 10'd50;
  localparam logic [9:0] PRESET_CYCLES  = 10'd25;
  localparam logic [9:0] SEARCH_SETTLE  = 10'd8;
  localparam logic [9:0] SEARCH_WINDOW  = 10'd32;
  localparam logic [4:0] BAND_SETTLE    = 5'd8;
  localparam logic [4:0] TAP_SETTLE     = 5'd25;
  localparam logic [4:0] CHECK_SETTLE   = 5'd2;
  localparam logic [9:0] ACQUIRE_CYCLES = 10'd1023;
  localparam logic [8:0] HOLDOFF_CYCLES = 9'd500;

  // Codes
  localparam logic [2:0] FIRST_BAND    = 3'd4;
  localparam logic [2:0] SLOWEST_BAND  = 3'd7;
  localparam logic [6:0] DAC_MID       = 7'd64;
  localparam logic [6:0] DAC_TOP       = 7'd127;
  localparam logic [6:0] DAC_LOW_HALF  = 7'd32;
  localparam logic [6:0] DAC_HIGH_HALF = 7'd96;
  localparam logic [2:0] ICP_NOMINAL   = 3'd3;
  localparam logic [1:0] TAP_VPRE      = 2'b00;
  localparam logic [1:0] TAP_VL        = 2'b01;
  localparam logic [1:0] TAP_VH        = 2'b10;
  localparam logic [4:0] NDIV_RESET    = 5'd16;
  localparam logic [4:0] LONG_WINDOW_N = 5'd18;

  // LOCKWIN range: below 64 a 0.2 % slip can pass the gated count, and above 80 a lock 140 mV
  // from VPRE needs more than the acquisition's 1024 cycles for its eight windows.
  localparam logic [7:0] LOCKWIN_MIN = 8'd64;
  localparam logic [7:0] LOCKWIN_MAX = 8'd80;

  typedef enum logic [3:0] {
    IDLE      = 4'd0,
    BIAS      = 4'd1,
    PRESET    = 4'd2,
    SEARCH    = 4'd3,
    CHOSEN    = 4'd4,
    NEIGHBOUR = 4'd5,
    EDGE      = 4'd6,
    GAIN_VPRE = 4'd7,
    GAIN_FAR  = 4'd8,
    GAIN_PICK = 4'd9,
    ACQUIRE   = 4'd10,
    RUN       = 4'd11,
    FAIL      = 4'd12,
    MANUAL    = 4'd13
  } state_t;

  // REF-domain reset release
  logic [1:0] reset_pipe;
  logic       clk_rst_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign clk_rst_n = reset_pipe[1];

  // Registers
  logic       ctrl_enable, ctrl_manual, ctrl_track, restart;
  logic [4:0] ndiv;
  logic [2:0] band;
  logic [6:0] dac;
  logic [2:0] icp_code;
  logic       lol_sticky, refused_sticky;
  logic [7:0] lockwin, trackdwell, gainref;

  // Sequencer
  state_t      state, state_next;
  logic [9:0]  timer, timer_next;
  logic [1:0]  step, step_next;
  logic [2:0]  search_code, search_code_next;
  logic [11:0] fb_start, fb_start_next;
  logic [9:0]  count_chosen, count_chosen_next;
  logic [9:0]  count_vpre, count_vpre_next;
  logic [9:0]  count_far, count_far_next;
  logic        have_vpre, have_vpre_next;
  logic        have_far, have_far_next;
  logic        far_high, far_high_next;
  logic [1:0]  dac_steps, dac_steps_next;
  logic [21:0] gain_product, gain_product_next;
  logic [21:0] gain_sum, gain_sum_next;
  logic [21:0] best_error, best_error_next;
  logic [2:0]  best_code, best_code_next;
  logic [2:0]  band_next;
  logic [6:0]  dac_next;
  logic [2:0]  icp_next;

  // Drift tracking
  logic [1:0] vc_hi_pipe, vc_lo_pipe;
  logic       vc_hi_sync, vc_lo_sync;
  logic [7:0] dwell, dwell_next;
  logic       dwell_high, dwell_high_next;
  logic [8:0] holdoff, holdoff_next;
  logic       tracking;

  // Fast counter and FB counter
  logic       count_start, count_start_next;
  logic [4:0] count_settle, count_settle_next;
  logic       count_done;
  logic [9:0] count_value;
  logic       window_long;
  logic       fine_active, fine_start;
  logic [4:0] fine_settle;
  logic [9:0] fine_last;
  logic [9:0] target;
  logic [11:0] fb_count;
  logic        fb_arst_n;
  logic [11:0] search_count;

  // Lock detector
  logic       loop_closed;
  logic       lock, lol;
  logic       check_start, check_counting;
  logic [9:0] check_last;
  logic       calibrating;

  // Registered outputs
  logic       en_next, preset_next, pdrst_next, hold2_next, fbyp_next;
  logic [1:0] psel_next;
  logic [7:0] rdata_next;
  logic [7:0] status;

  // The FB counter is held reset while the loop is off, so it starts clean at every enable.
  assign fb_arst_n = rst_n & en;

  fb_counter #(.WIDTH(12)) fb_counter (
    .clk       (clk),
    .clk_rst_n (clk_rst_n),
    .fb        (fb),
    .fb_arst_n (fb_arst_n),
    .count     (fb_count)
  );

  // The fast counter serves the calibration's counts and, with the loop closed, the lock checks.
  assign fine_active = hold2_next || (loop_closed && check_counting);
  assign fine_start  = count_start || check_start;
  assign fine_settle = loop_closed ? CHECK_SETTLE : count_settle;
  assign fine_last   = loop_closed ? check_last : (window_long ? 10'd63 : 10'd31);

  fine_count fine_count (
    .clk         (clk),
    .rst_n       (clk_rst_n),
    .active      (fine_active),
    .start       (fine_start),
    .settle      (fine_settle),
    .window_last (fine_last),
    .cnt         (cnt),
    .cnten       (cnten),
    .cntclr      (cntclr),
    .done        (count_done),
    .value       (count_value)
  );

  lock_detect lock_detect (
    .clk        (clk),
    .rst_n      (clk_rst_n),
    .active     (loop_closed),
    .fb_count   (fb_count),
    .lockwin    (lockwin),
    .half_ratio (ndiv[4:1]),
    .fine_done  (count_done),
    .fine_value (count_value),
    .fine_start (check_start),
    .fine_last  (check_last),
    .counting   (check_counting),
    .lock       (lock),
    .lol        (lol)
  );

  assign loop_closed = state == ACQUIRE || state == RUN || state == MANUAL;

  // NDIV is refused from BIAS until the loop is released, so that a count never changes its target.
  assign calibrating = state == BIAS || state == PRESET || state == SEARCH || state == CHOSEN ||
                       state == NEIGHBOUR || state == EDGE || state == GAIN_VPRE || state == GAIN_FAR ||
                       state == GAIN_PICK || state == ACQUIRE;

  // Fast-count window of 64 REF cycles up to N = 18, 32 above, so that cnt never overflows.
  assign window_long  = ndiv <= LONG_WINDOW_N;
  assign target       = window_long ? {ndiv, 5'b00000} : {1'b0, ndiv, 4'b0000};
  assign search_count = fb_count - fb_start;

  // Comparator synchronisers
  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) begin
      vc_hi_pipe <= 2'b00;
      vc_lo_pipe <= 2'b00;
    end else begin
      vc_hi_pipe <= {vc_hi_pipe[0], vc_hi};
      vc_lo_pipe <= {vc_lo_pipe[0], vc_lo};
    end
  end

  assign vc_hi_sync = vc_hi_pipe[1];
  assign vc_lo_sync = vc_lo_pipe[1];
  assign tracking   = state == RUN && lock && ctrl_track;

  // Sequencer
  logic [9:0]  distance_chosen, distance_neighbour;
  logic        pick, take_neighbour;
  logic [2:0]  pick_band;
  logic [9:0]  pick_count;
  logic [9:0]  gain_diff;
  logic        gain_tunes;
  logic        lock_above;
  logic [21:0] gain_step;
  logic [21:0] gain_error;
  logic [2:0]  trial_bit;
  logic [2:0]  gain_code;
  logic [2:0]  write_code;
  logic [6:0]  write_dac;
  logic [2:0]  search_result;

  assign distance_chosen    = count_chosen > target ? count_chosen - target : target - count_chosen;
  assign distance_neighbour = count_value > target ? count_value - target : target - count_value;
  assign gain_diff          = far_high ? count_far - count_vpre : count_vpre - count_far;
  assign gain_tunes         = far_high ? count_far > count_vpre : count_far < count_vpre;
  assign lock_above         = count_value <= target;
  assign gain_step          = {4'b0000, gain_diff, 8'h00};
  assign gain_error         = gain_sum > gain_product ? gain_sum - gain_product : gain_product - gain_sum;
  assign trial_bit          = 3'b001 << step;
  assign gain_code          = timer[2:0] - 3'd1;
  assign write_code         = wdata[2:0];
  assign write_dac          = wdata[6:0];
  assign search_result      = search_count > {2'b00, SEARCH_WINDOW} ? band : search_code;

  always_comb begin
    state_next        = state;
    timer_next        = timer + 10'd1;
    step_next         = step;
    search_code_next  = search_code;
    fb_start_next     = fb_start;
    count_chosen_next = count_chosen;
    count_vpre_next   = count_vpre;
    count_far_next    = count_far;
    have_vpre_next    = have_vpre;
    have_far_next     = have_far;
    far_high_next     = far_high;
    dac_steps_next    = dac_steps;
    gain_product_next = gain_product;
    gain_sum_next     = gain_sum;
    best_error_next   = best_error;
    best_code_next    = best_code;
    band_next         = band;
    dac_next          = dac;
    icp_next          = icp_code;
    count_start_next  = 1'b0;
    count_settle_next = count_settle;
    dwell_next        = '0;
    dwell_high_next   = dwell_high;
    holdoff_next      = '0;
    pick              = 1'b0;
    take_neighbour    = 1'b0;
    pick_band         = band;
    pick_count        = count_value;

    case (state)
      BIAS: begin
        if (timer == BIAS_CYCLES - 10'd1) begin
          state_next = PRESET;
          timer_next = '0;
        end
      end

      PRESET: begin
        if (timer == PRESET_CYCLES - 10'd1) begin
          state_next       = SEARCH;
          timer_next       = '0;
          step_next        = 2'd2;
          search_code_next = '0;
          band_next        = FIRST_BAND;
        end
      end

      // Binary band search on the FB count: code 0 is the highest band, so a fast count keeps
      // the trial bit (a slower band) and a slow one clears it.
      SEARCH: begin
        if (timer == SEARCH_SETTLE - 10'd1) fb_start_next = fb_count;
        if (timer == SEARCH_SETTLE + SEARCH_WINDOW - 10'd1) begin
          timer_next = '0;
          if (step == 2'd0) begin
            state_next        = CHOSEN;
            band_next         = search_result;
            count_start_next  = 1'b1;
            count_settle_next = BAND_SETTLE;
          end else begin
            step_next        = step - 2'd1;
            search_code_next = search_result;
            band_next        = search_result | (trial_bit >> 1);
          end
        end
      end

      // Neighbour step on the fast counter: the chosen band is the slowest that counted fast, so
      // the target lies between it and the next code up.
      CHOSEN: begin
        if (count_done) begin
          count_chosen_next = count_value;
          if (band == SLOWEST_BAND) begin
            pick       = 1'b1;
            pick_band  = band;
            pick_count = count_value;
          end else begin
            state_next        = NEIGHBOUR;
            band_next         = band + 3'd1;
            count_start_next  = 1'b1;
            count_settle_next = BAND_SETTLE;
          end
        end
      end

      NEIGHBOUR: begin
        if (count_done) begin
          pick           = 1'b1;
          take_neighbour = distance_neighbour < distance_chosen;
          pick_band      = take_neighbour ? band : band - 3'd1;
          pick_count     = take_neighbour ? count_value : count_chosen;
        end
      end

      // Kept band at the far tap. A miss means the lock lies beyond the window, so the DAC steps
      // half-way toward its end and then to the end before giving up: the whole step can carry an
      // end band's lock across the window (ff, 125 C).
      EDGE: begin
        if (count_done) begin
          if (far_high ? count_value >= target : count_value <= target) begin
            count_far_next = count_value;
            have_far_next  = 1'b1;
            if (have_vpre) begin
              state_next = GAIN_PICK;
              timer_next = '0;
            end else begin
              state_next        = GAIN_VPRE;
              count_start_next  = 1'b1;
              count_settle_next = TAP_SETTLE;
            end
          end else if (dac_steps != 2'd2) begin
            if (dac_steps == 2'd0) dac_next = far_high ? DAC_HIGH_HALF : DAC_LOW_HALF;
            else                   dac_next = far_high ? DAC_TOP : '0;
            dac_steps_next    = dac_steps + 2'd1;
            have_vpre_next    = 1'b0;
            have_far_next     = 1'b0;
            count_start_next  = 1'b1;
            count_settle_next = TAP_SETTLE;
          end else begin
            state_next = FAIL;
          end
        end
      end

      // After the DAC step the lock may have moved to the other side of VPRE.
      GAIN_VPRE: begin
        if (count_done) begin
          count_vpre_next = count_value;
          have_vpre_next  = 1'b1;
          if (have_far && far_high == lock_above) begin
            state_next = GAIN_PICK;
            timer_next = '0;
          end else begin
            state_next        = GAIN_FAR;
            far_high_next     = lock_above;
            count_start_next  = 1'b1;
            count_settle_next = TAP_SETTLE;
          end
        end
      end

      GAIN_FAR: begin
        if (count_done) begin
          count_far_next = count_value;
          have_far_next  = 1'b1;
          state_next     = GAIN_PICK;
          timer_next     = '0;
        end
      end

      // ICP code k minimising |(5 + k) x D x 256 - GAINREF x C|, one k a cycle, at VPRE
      GAIN_PICK: begin
        if (timer == 10'd0) begin
          if (!gain_tunes) begin
            state_next = FAIL;
          end else begin
            gain_product_next = 22'(gainref) * 22'(count_vpre);
            gain_sum_next     = (gain_step << 2) + gain_step;
            best_error_next   = '1;
            best_code_next    = '0;
          end
        end else if (timer <= 10'd8) begin
          if (gain_error < best_error) begin
            best_error_next = gain_error;
            best_code_next  = gain_code;
          end
          gain_sum_next = gain_sum + gain_step;
        end else if (timer == 10'd9) begin
          icp_next = best_code;
        end else if (timer == {5'b00000, TAP_SETTLE} - 10'd1) begin
          // Back at VPRE for a whole tap settle before the release
          state_next = ACQUIRE;
          timer_next = '0;
        end
      end

      ACQUIRE: begin
        if (lock) begin
          state_next = RUN;
          timer_next = '0;
        end else if (timer == ACQUIRE_CYCLES) begin
          state_next = FAIL;
        end
      end

      // Drift tracking: VC_HI means the loop wants more frequency, so the DAC code goes up.
      RUN: begin
        timer_next = '0;
        if (tracking) begin
          if (holdoff != '0) begin
            holdoff_next = holdoff - 9'd1;
          end else if (vc_hi_sync != vc_lo_sync) begin
            dwell_high_next = vc_hi_sync;
            dwell_next      = dwell_high == vc_hi_sync ? dwell + 8'd1 : 8'd1;
            if ({1'b0, dwell_next} >= {1'b0, trackdwell}) begin
              dwell_next   = '0;
              holdoff_next = HOLDOFF_CYCLES;
              if (vc_hi_sync && dac != DAC_TOP) dac_next = dac + 7'd1;
              if (vc_lo_sync && dac != '0)      dac_next = dac - 7'd1;
            end
          end
        end
      end

      default: timer_next = '0;
    endcase

    // Keep the nearer band and count it at the tap on the side where it will lock, so that the
    // gain is the slope there. That count also checks that the lock lies inside the window.
    if (pick) begin
      band_next         = pick_band;
      count_vpre_next   = pick_count;
      have_vpre_next    = 1'b1;
      have_far_next     = 1'b0;
      far_high_next     = pick_count <= target;
      count_start_next  = 1'b1;
      count_settle_next = TAP_SETTLE;
      state_next        = EDGE;
    end

    // Enable, manual and restart
    if (!ctrl_enable) begin
      state_next = IDLE;
    end else if (ctrl_manual) begin
      state_next = MANUAL;
    end else if (restart || state == IDLE || state == MANUAL) begin
      state_next       = BIAS;
      timer_next       = '0;
      band_next        = FIRST_BAND;
      dac_next         = DAC_MID;
      icp_next         = ICP_NOMINAL;
      dac_steps_next   = '0;
      have_vpre_next   = 1'b0;
      have_far_next    = 1'b0;
    end
    if (state_next == IDLE || state_next == MANUAL) timer_next = '0;

    // Manual overrides
    if (we && ctrl_manual) begin
      if (addr == ADDR_BAND) band_next = write_code;
      if (addr == ADDR_DAC)  dac_next  = write_dac;
      if (addr == ADDR_ICP)  icp_next  = write_code;
    end
  end

  // Loop outputs by state
  always_comb begin
    en_next     = state_next != IDLE;
    preset_next = 1'b1;
    pdrst_next  = 1'b1;
    hold2_next  = 1'b0;
    psel_next   = TAP_VPRE;
    fbyp_next   = state_next != RUN && state_next != MANUAL;
    case (state_next)
      IDLE:                   preset_next = 1'b0;
      CHOSEN, NEIGHBOUR:      hold2_next  = 1'b1;
      GAIN_VPRE, GAIN_PICK:   hold2_next  = 1'b1;
      GAIN_FAR, EDGE: begin
        hold2_next = 1'b1;
        psel_next  = far_high_next ? TAP_VH : TAP_VL;
      end
      ACQUIRE, RUN, MANUAL: begin
        preset_next = 1'b0;
        pdrst_next  = 1'b0;
      end
      default: ;
    endcase
  end

  // Status and read-back
  assign status = {1'b0, tracking, dac == '0 || dac == DAC_TOP, refused_sticky,
                   state == BIAS || state == PRESET || state == SEARCH || state == CHOSEN ||
                   state == NEIGHBOUR || state == EDGE || state == GAIN_VPRE ||
                   state == GAIN_FAR || state == GAIN_PICK || (state == ACQUIRE && !lock),
                   state == FAIL, lol_sticky, lock};

  always_comb begin
    case (addr)
      ADDR_CTRL:       rdata_next = {5'b00000, ctrl_track, ctrl_manual, ctrl_enable};
      ADDR_NDIV:       rdata_next = {3'b000, ndiv};
      ADDR_BAND:       rdata_next = {5'b00000, band};
      ADDR_DAC:        rdata_next = {1'b0, dac};
      ADDR_ICP:        rdata_next = {5'b00000, icp_code};
      ADDR_STATUS:     rdata_next = status;
      ADDR_LOCKWIN:    rdata_next = lockwin;
      ADDR_TRACKDWELL: rdata_next = trackdwell;
      ADDR_GAINREF:    rdata_next = gainref;
      ADDR_STATE:      rdata_next = {4'b0000, state};
      default:         rdata_next = '0;
    endcase
  end

  // Register writes
  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) begin
      ctrl_enable    <= 1'b0;
      ctrl_manual    <= 1'b0;
      ctrl_track     <= 1'b0;
      restart        <= 1'b0;
      ndiv           <= NDIV_RESET;
      lol_sticky     <= 1'b0;
      refused_sticky <= 1'b0;
      lockwin        <= 8'd64;
      trackdwell     <= 8'd64;
      gainref        <= 8'd135;
    end else begin
      restart <= 1'b0;
      if (we) begin
        case (addr)
          ADDR_CTRL: begin
            ctrl_enable <= wdata[0];
            ctrl_manual <= wdata[1];
            ctrl_track  <= wdata[2];
            restart     <= wdata[3];
          end
          ADDR_NDIV: begin
            if (wdata[7:5] == 3'b000 && wdata[4:3] != 2'b00 && !calibrating) ndiv <= wdata[4:0];
            else                                             refused_sticky <= 1'b1;
          end
          ADDR_STATUS: begin
            if (wdata[1]) lol_sticky     <= 1'b0;
            if (wdata[4]) refused_sticky <= 1'b0;
          end
          ADDR_LOCKWIN: begin
            if (wdata >= LOCKWIN_MIN && wdata <= LOCKWIN_MAX) lockwin <= wdata;
            else                                              refused_sticky <= 1'b1;
          end
          ADDR_TRACKDWELL: trackdwell <= wdata;
          ADDR_GAINREF:    gainref    <= wdata;
          default: ;
        endcase
      end
      if (lol) lol_sticky <= 1'b1;
    end
  end

  // Sequencer and output flops
  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) begin
      state        <= IDLE;
      timer        <= '0;
      step         <= '0;
      search_code  <= '0;
      fb_start     <= '0;
      count_chosen <= '0;
      count_vpre   <= '0;
      count_far    <= '0;
      have_vpre    <= 1'b0;
      have_far     <= 1'b0;
      far_high     <= 1'b0;
      dac_steps    <= '0;
      gain_product <= '0;
      gain_sum     <= '0;
      best_error   <= '0;
      best_code    <= '0;
      band         <= FIRST_BAND;
      dac          <= DAC_MID;
      icp_code     <= ICP_NOMINAL;
      count_start  <= 1'b0;
      count_settle <= BAND_SETTLE;
      dwell        <= '0;
      dwell_high   <= 1'b0;
      holdoff      <= '0;
      en           <= 1'b0;
      preset       <= 1'b0;
      psel         <= TAP_VPRE;
      pdrst        <= 1'b1;
      hold2        <= 1'b0;
      fbyp         <= 1'b1;
      rdata        <= '0;
    end else begin
      state        <= state_next;
      timer        <= timer_next;
      step         <= step_next;
      search_code  <= search_code_next;
      fb_start     <= fb_start_next;
      count_chosen <= count_chosen_next;
      count_vpre   <= count_vpre_next;
      count_far    <= count_far_next;
      have_vpre    <= have_vpre_next;
      have_far     <= have_far_next;
      far_high     <= far_high_next;
      dac_steps    <= dac_steps_next;
      gain_product <= gain_product_next;
      gain_sum     <= gain_sum_next;
      best_error   <= best_error_next;
      best_code    <= best_code_next;
      band         <= band_next;
      dac          <= dac_next;
      icp_code     <= icp_next;
      count_start  <= count_start_next;
      count_settle <= count_settle_next;
      dwell        <= dwell_next;
      dwell_high   <= dwell_high_next;
      holdoff      <= holdoff_next;
      en           <= en_next;
      preset       <= preset_next;
      psel         <= psel_next;
      pdrst        <= pdrst_next;
      hold2        <= hold2_next;
      fbyp         <= fbyp_next;
      rdata        <= rdata_next;
    end
  end

  assign n   = ndiv;
  assign b   = band;
  assign d   = dac;
  assign icp = icp_code;

endmodule
