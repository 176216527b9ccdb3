// FB edge counter in its own clock domain, read into REF through a Gray code.
module fb_counter #(
  parameter int WIDTH = 12
) (
  input  logic             clk,
  input  logic             clk_rst_n,
  input  logic             fb,
  input  logic             fb_arst_n,
  output logic [WIDTH-1:0] count
);

  // FB-domain reset release
  logic [1:0] fb_reset_pipe;
  logic       fb_rst_n;

  always_ff @(posedge fb or negedge fb_arst_n) begin
    if (!fb_arst_n) fb_reset_pipe <= 2'b00;
    else        fb_reset_pipe <= {fb_reset_pipe[0], 1'b1};
  end

  assign fb_rst_n = fb_reset_pipe[1];

  // Gray counter, one bit changes per FB edge
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] binary_next;

  assign binary_next = binary + 1'b1;

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // Two-flop synchroniser into REF
  logic [WIDTH-1:0] gray_meta;
  logic [WIDTH-1:0] gray_sync;

  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end
  end

  // Gray to binary
  logic [WIDTH-1:0] decoded;

  always_comb begin
    for (int i = 0; i < WIDTH; i++) decoded[i] = ^(gray_sync >> i);
  end

  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) count <= '0;
    else            count <= decoded;
  end

endmodule
