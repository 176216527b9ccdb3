// Directed checks of pennant_ctrl against a crude loop stand-in (registers, sequencer, tracking).
`timescale 1ns / 1ps

module directed_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] addr = 4'd0;
  logic [7:0] wdata = 8'd0;
  logic       we = 1'b0;
  logic [7:0] rdata;
  logic       en, preset, pdrst, hold2, cnten, cntclr, fbyp;
  logic [4:0] n;
  logic [2:0] b, icp;
  logic [6:0] d;
  logic [1:0] psel;
  logic       fb = 1'b0;
  logic       vc_hi = 1'b0;
  logic       vc_lo = 1'b0;
  logic [9:0] cnt = 10'd0;

  pennant_ctrl dut (.*);

  always #2 clk = ~clk;

  // Loop stand-in: eight bands of 10 % steps, Kvco/f per volt, DAC +-10 % over its range
  real kvco = 0.82;
  real closed_offset = 0.0;
  integer failures = 0;

  function automatic real tap_volts(input logic [1:0] select);
    return select == 2'b00 ? 0.35 : (select == 2'b01 ? 0.27 : 0.43);
  endfunction

  function automatic real vco_ghz();
    real band_ghz;
    band_ghz = 5.9 * (0.9 ** b);
    return band_ghz * (1.0 + kvco * (tap_volts(psel) - 0.35)) * (1.0 + 0.2 * (d - 64.0) / 128.0);
  endfunction

  // FB: on REF's edge when the loop is closed and can lock, else f/N
  initial begin
    forever begin
      if (!preset && !pdrst && closed_offset == 0.0) begin
        @(posedge clk);
        #0.01 fb = 1'b1;
        @(negedge clk);
        #0.01 fb = 1'b0;
      end else if (!preset && !pdrst) begin
        #(2.0 / (1.0 + closed_offset)) fb = ~fb;
      end else if (en) begin
        #(n / (2.0 * vco_ghz())) fb = ~fb;
      end else begin
        @(posedge clk);
      end
    end
  end

  // Fast counter: f/2 counted while CNTEN is high, or N/2 a FB period with the loop closed
  realtime count_begin;

  always @(posedge cnten) count_begin = $realtime;
  always @(negedge cnten) begin
    #0.1;
    if (!preset && !pdrst && !hold2)
      cnt = 10'($rtoi(($realtime - 0.1 - count_begin) * 0.25 * (1.0 + closed_offset) * (n / 2) + 0.5));
    else
      cnt = 10'($rtoi(($realtime - 0.1 - count_begin) * vco_ghz() / 2.0));
  end
  always @(posedge cntclr) cnt = 10'd0;

  // Register port: one write cycle, read data one cycle after the address
  task automatic write_reg(input logic [3:0] where, input logic [7:0] value);
    @(negedge clk);
    addr  = where;
    wdata = value;
    we    = 1'b1;
    @(negedge clk);
    we = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] where, output logic [7:0] value);
    @(negedge clk);
    addr = where;
    we   = 1'b0;
    @(negedge clk);
    value = rdata;
  endtask

  task automatic expect_reg(input logic [3:0] where, input logic [7:0] want, input string what);
    logic [7:0] got;
    read_reg(where, got);
    if (got !== want) begin
      failures++;
      $display("FAIL %s: register %0d reads 0x%02h, expected 0x%02h", what, where, got, want);
    end
  endtask

  // a write refused: the register keeps its value, the refused bit rises and is cleared
  task automatic expect_refused(input logic [3:0] where, input logic [7:0] value, input logic [7:0] kept,
                                input string what);
    write_reg(where, value);
    expect_reg(where, kept, {what, " refused"});
    expect_reg(4'd5, 8'h10, {"refused bit after ", what});
    write_reg(4'd5, 8'h10);
  endtask

  task automatic expect_true(input logic condition, input string what);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // Cycles from enable until the state reads RUN or FAIL
  task automatic run_until_settled(output integer cycles);
    cycles = 0;
    while (dut.state == 4'd11 || dut.state == 4'd12) begin
      @(posedge clk);
      cycles++;
    end
    while (dut.state != 4'd11 && dut.state != 4'd12 && cycles < 4000) begin
      @(posedge clk);
      cycles++;
    end
  endtask

  // FBYP follows the state: low in RUN and MANUAL only
  integer fbyp_errors = 0;
  always @(negedge clk) if (rst_n && fbyp !== (dut.state != 4'd11 && dut.state != 4'd13)) fbyp_errors++;

  integer cycles;
  integer steps;
  logic [7:0] value;
  logic [6:0] dac_before;

  initial begin
    repeat (5) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (4) @(posedge clk);

    // Reset values
    expect_reg(4'd0, 8'h00, "reset CTRL");
    expect_reg(4'd1, 8'd16, "reset NDIV");
    expect_reg(4'd2, 8'd4, "reset BAND");
    expect_reg(4'd3, 8'd64, "reset DAC");
    expect_reg(4'd4, 8'd3, "reset ICP");
    expect_reg(4'd5, 8'h00, "reset STATUS");
    expect_reg(4'd6, 8'd64, "reset LOCKWIN");
    expect_reg(4'd7, 8'd64, "reset TRACKDWELL");
    expect_reg(4'd8, 8'd135, "reset GAINREF");
    expect_reg(4'd9, 8'd0, "reset STATE");
    expect_true(fbyp, "FBYP high after reset");

    // NDIV writes outside 8..31 are refused
    write_reg(4'd1, 8'd7);
    expect_reg(4'd1, 8'd16, "NDIV 7 refused");
    expect_reg(4'd5, 8'h10, "refused bit after NDIV 7");
    write_reg(4'd1, 8'd32);
    expect_reg(4'd1, 8'd16, "NDIV 32 refused");
    write_reg(4'd5, 8'h10);
    expect_reg(4'd5, 8'h00, "refused bit cleared");
    write_reg(4'd1, 8'd31);
    expect_reg(4'd1, 8'd31, "NDIV 31 taken");
    write_reg(4'd1, 8'd8);
    expect_reg(4'd1, 8'd8, "NDIV 8 taken");
    expect_reg(4'd5, 8'h00, "no refused bit for 8 and 31");
    write_reg(4'd1, 8'd16);

    // LOCKWIN writes outside 64..80 are refused
    expect_refused(4'd6, 8'd63, 8'd64, "LOCKWIN 63");
    expect_refused(4'd6, 8'd81, 8'd64, "LOCKWIN 81");
    write_reg(4'd6, 8'd80);
    expect_reg(4'd6, 8'd80, "LOCKWIN 80 taken");
    expect_reg(4'd5, 8'h00, "no refused bit for 80");
    write_reg(4'd6, 8'd64);

    // Codes are not written outside manual
    write_reg(4'd2, 8'd6);
    expect_reg(4'd2, 8'd4, "BAND write ignored outside manual");

    // Manual mode
    write_reg(4'd0, 8'h03);
    write_reg(4'd2, 8'd5);
    write_reg(4'd3, 8'd100);
    write_reg(4'd4, 8'd6);
    repeat (2) @(posedge clk);
    expect_reg(4'd9, 8'd13, "manual state");
    expect_true(b == 3'd5 && d == 7'd100 && icp == 3'd6, "manual codes on the outputs");
    expect_true(en && !preset && !pdrst && !hold2 && !cnten && cntclr && !fbyp, "manual loop outputs");
    expect_reg(4'd2, 8'd5, "manual BAND reads back");
    write_reg(4'd0, 8'h00);
    repeat (2) @(posedge clk);
    expect_true(!en && dut.state == 4'd0 && fbyp, "disable goes idle, FBYP high");

    // Cold start at N = 16 (4 GHz): band 4 is nearest at VPRE
    write_reg(4'd0, 8'h01);
    run_until_settled(cycles);
    $display("cold start N=16 kvco=0.82: state %0d after %0d cycles, band %0d, dac %0d, icp %0d",
             dut.state, cycles, b, d, icp);
    expect_true(dut.state == 4'd11 && dut.lock, "N=16 locks");
    expect_true(b == 3'd4 && d == 7'd64 && icp == 3'd3, "N=16 band 4, DAC 64, ICP 3");
    expect_true(cycles < 1250, "N=16 lock inside 1250 cycles");
    expect_true(!preset && !pdrst && !hold2 && !cnten && cntclr && !fbyp, "lock-run outputs");
    expect_reg(4'd5, 8'h01, "STATUS lock only");

    // Loop-gain codes for other Kvco
    kvco = 0.68;
    write_reg(4'd0, 8'h09);
    run_until_settled(cycles);
    $display("cold start N=16 kvco=0.68: state %0d after %0d cycles, icp %0d", dut.state, cycles, icp);
    expect_true(dut.state == 4'd11 && icp == 3'd5, "Kvco/f 0.68 gives ICP 5");
    kvco = 0.98;
    write_reg(4'd0, 8'h09);
    run_until_settled(cycles);
    $display("cold start N=16 kvco=0.98: state %0d after %0d cycles, icp %0d", dut.state, cycles, icp);
    expect_true(dut.state == 4'd11 && icp == 3'd2, "Kvco/f 0.98 gives ICP 2");
    kvco = 0.82;

    // Tracking: VC_HI held steps the DAC up once, then the hold-off
    write_reg(4'd0, 8'h0d);
    run_until_settled(cycles);
    dac_before = d;
    expect_reg(4'd5, 8'h41, "STATUS lock and tracking");
    vc_hi = 1'b1;
    repeat (70) @(posedge clk);
    expect_true(d == dac_before + 7'd1, "VC_HI held 64 cycles steps the DAC up");
    repeat (400) @(posedge clk);
    expect_true(d == dac_before + 7'd1, "no second step inside the hold-off");
    repeat (200) @(posedge clk);
    expect_true(d == dac_before + 7'd2, "second step after hold-off and dwell");
    vc_hi = 1'b0;
    vc_lo = 1'b1;
    repeat (600) @(posedge clk);
    expect_true(d == dac_before + 7'd1, "VC_LO steps the DAC down");
    vc_lo = 1'b0;
    vc_hi = 1'b1;
    vc_hi = 1'b0;
    repeat (30) begin
      vc_hi = 1'b1;
      repeat (40) @(posedge clk);
      vc_hi = 1'b0;
      @(posedge clk);
    end
    expect_true(d == dac_before + 7'd1, "VC_HI broken every 40 cycles never steps");

    // Loss of lock: the loop slips 1.2 % slow
    closed_offset = -0.012;
    repeat (600) @(posedge clk);
    read_reg(4'd5, value);
    expect_true(value[1] && !value[0], "1.2 % slip raises loss of lock and drops lock");
    closed_offset = 0.0;
    repeat (520) @(posedge clk);
    read_reg(4'd5, value);
    expect_true(value[1] && value[0], "relock keeps loss of lock sticky");
    write_reg(4'd5, 8'h02);
    expect_reg(4'd5, 8'h41, "loss of lock cleared by writing 1");

    // Slow slip of 0.5 %: the sum moves two counts
    closed_offset = -0.005;
    repeat (2000) @(posedge clk);
    read_reg(4'd5, value);
    expect_true(value[1], "0.5 % slip raises loss of lock");
    closed_offset = 0.0;
    write_reg(4'd0, 8'h01);
    write_reg(4'd5, 8'h02);

    // Acquisition that never locks ends in cal_fail
    closed_offset = 0.02;
    write_reg(4'd0, 8'h09);
    run_until_settled(cycles);
    $display("no lock: state %0d after %0d cycles", dut.state, cycles);
    expect_true(dut.state == 4'd12 && preset && pdrst, "acquisition time-out gives cal_fail, preset held");
    expect_reg(4'd5, 8'h04, "STATUS cal_fail");
    closed_offset = 0.0;

    // End band high, reached only with the DAC at its end (N = 26, 6.5 GHz), at Kvco/f 0.6
    kvco = 0.6;
    write_reg(4'd1, 8'd26);
    write_reg(4'd0, 8'h09);
    run_until_settled(cycles);
    $display("N=26: state %0d after %0d cycles, band %0d, dac %0d, icp %0d", dut.state, cycles, b, d, icp);
    expect_true(dut.state == 4'd11 && b == 3'd0 && d == 7'd127, "N=26 locks on band 0 with DAC 127");

    // Beyond the top band: cal_fail, nothing hangs
    write_reg(4'd1, 8'd31);
    write_reg(4'd0, 8'h09);
    run_until_settled(cycles);
    $display("N=31: state %0d after %0d cycles, band %0d, dac %0d", dut.state, cycles, b, d);
    expect_true(dut.state == 4'd12 && preset && psel == 2'b00, "N=31 cal_fail with the preset held");

    // End band low (N = 10, 2.5 GHz) and below it (N = 8)
    write_reg(4'd1, 8'd10);
    write_reg(4'd0, 8'h09);
    run_until_settled(cycles);
    $display("N=10: state %0d after %0d cycles, band %0d, dac %0d, icp %0d", dut.state, cycles, b, d, icp);
    expect_true(dut.state == 4'd11 && b == 3'd7 && d == 7'd0, "N=10 locks on band 7 with DAC 0");
    write_reg(4'd1, 8'd8);
    write_reg(4'd0, 8'h09);
    run_until_settled(cycles);
    $display("N=8: state %0d after %0d cycles", dut.state, cycles);
    expect_true(dut.state == 4'd12, "N=8 cal_fail");
    kvco = 0.82;

    // Every N in use locks at Kvco/f 0.82
    for (int ratio = 12; ratio <= 18; ratio++) begin
      write_reg(4'd1, 8'(ratio));
      write_reg(4'd0, 8'h09);
      run_until_settled(cycles);
      $display("N=%0d: state %0d after %0d cycles, band %0d, dac %0d, icp %0d", ratio, dut.state, cycles, b, d, icp);
      expect_true(dut.state == 4'd11 && d == 7'd64 && icp == 3'd3 && cycles < 1250, "N in 12..18 locks");
    end

    expect_true(fbyp_errors == 0, "FBYP high in every state but RUN and MANUAL");
    $display("directed_failures = %0d", failures);
    $finish;
  end

  initial begin
    #200000;
    $display("directed checks timed out");
    $finish;
  end

endmodule
