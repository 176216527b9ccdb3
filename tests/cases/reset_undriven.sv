// Test input for the reset test: hold2 is left undriven and d comes from a flop with no reset.
module reset_undriven (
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
  output wire        hold2,
  output logic       cnten,
  output logic       cntclr,
  output logic       fbyp,
  input  logic       fb,
  input  logic       vc_hi,
  input  logic       vc_lo,
  input  logic [9:0] cnt
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata  <= '0;
      en     <= 1'b0;
      n      <= 5'd16;
      b      <= 3'd4;
      icp    <= 3'd3;
      preset <= 1'b0;
      psel   <= 2'b00;
      pdrst  <= 1'b1;
      cnten  <= 1'b0;
      cntclr <= 1'b1;
      fbyp   <= 1'b1;
    end else begin
      rdata <= we ? wdata : {addr, 4'h0};
      en    <= vc_hi | vc_lo | fb | (|cnt);
    end
  end

  always_ff @(posedge clk) d <= d + 7'd1;

endmodule
