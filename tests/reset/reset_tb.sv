// Reset test: counts the output bits of the top that are X or Z after reset.
`timescale 1ns / 1ps
`ifndef RESET_TOP
`define RESET_TOP pennant_ctrl
`endif

module reset_tb;

  // Every input known from time 0; rst_n starts low with no edge, the stricter case
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] addr = 4'd5;
  logic [7:0] wdata = 8'h00;
  logic       we = 1'b0;
  logic       fb = 1'b0;
  logic       vc_hi = 1'b0;
  logic       vc_lo = 1'b0;
  logic [9:0] cnt = 10'd0;

  wire [7:0] rdata;
  wire       en;
  wire [4:0] n;
  wire [2:0] b;
  wire [6:0] d;
  wire [2:0] icp;
  wire       preset;
  wire [1:0] psel;
  wire       pdrst;
  wire       hold2;
  wire       cnten;
  wire       cntclr;
  wire       fbyp;

  `RESET_TOP dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .addr   (addr),
    .wdata  (wdata),
    .we     (we),
    .rdata  (rdata),
    .en     (en),
    .n      (n),
    .b      (b),
    .d      (d),
    .icp    (icp),
    .preset (preset),
    .psel   (psel),
    .pdrst  (pdrst),
    .hold2  (hold2),
    .cnten  (cnten),
    .cntclr (cntclr),
    .fbyp   (fbyp),
    .fb     (fb),
    .vc_hi  (vc_hi),
    .vc_lo  (vc_lo),
    .cnt    (cnt)
  );

  // REF 250 MHz, FB free-running at an unrelated rate
  always #2 clk = ~clk;
  always #1.9 fb = ~fb;

  // All outputs as one vector, bit names for the log
  localparam int BITS = 35;
  wire [BITS-1:0] outputs = {rdata, en, n, b, d, icp, preset, psel, pdrst, hold2, cnten, cntclr, fbyp};
  logic [BITS-1:0] unknown = '0;

  function automatic string bit_name(input int index);
    if (index >= 27) return $sformatf("rdata[%0d]", index - 27);
    if (index == 26) return "en";
    if (index >= 21) return $sformatf("n[%0d]", index - 21);
    if (index >= 18) return $sformatf("b[%0d]", index - 18);
    if (index >= 11) return $sformatf("d[%0d]", index - 11);
    if (index >= 8)  return $sformatf("icp[%0d]", index - 8);
    if (index == 7)  return "preset";
    if (index >= 5)  return $sformatf("psel[%0d]", index - 5);
    if (index == 4)  return "pdrst";
    if (index == 3)  return "hold2";
    if (index == 2)  return "cnten";
    if (index == 1)  return "cntclr";
    return "fbyp";
  endfunction

  integer count;

  initial begin
    repeat (8) @(posedge clk);
    #1 rst_n = 1'b1;

    // Sampled 3 to 10 cycles after rst_n rises; a bit unknown in any sample counts
    repeat (2) @(posedge clk);
    repeat (8) begin
      @(posedge clk);
      #1;
      for (int i = 0; i < BITS; i++) if ($isunknown(outputs[i])) unknown[i] = 1'b1;
    end

    count = 0;
    for (int i = 0; i < BITS; i++) begin
      if (unknown[i]) begin
        count++;
        $display("reset_tb unknown bit %s", bit_name(i));
      end
    end
    $display("reset_tb bits %0d", BITS);
    $display("reset_tb unknown %0d", count);
    $finish;
  end

  initial begin
    #10000;
    $display("reset_tb timed out");
    $finish;
  end

endmodule
