// A counter that Yosys cannot parse: the always block is never closed
module counter (
    input  wire        clk,
    input  wire        rst,
    input  wire        en,
    output reg  [31:0] count
);

  always @(posedge clk) begin
    if (rst)
      count <= 32'd0
endmodule
