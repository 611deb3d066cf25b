// 32-bit counter for the wire-load placements, with a synchronous reset that overrides en

module counter (
    input  wire        clk,
    input  wire        rst,
    input  wire        en,
    output reg  [31:0] count
);

  always @(posedge clk) begin
    if (rst)
      count <= 32'd0;
    else if (en)
      count <= count + 32'd1;
  end

endmodule
