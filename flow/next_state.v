// Next-state logic of flow/counter.v, for mapping with our own libraries, which hold no flip-flop
module next_state (count, en, rst, next);
  input [31:0] count;
  input en, rst;
  output [31:0] next;

  assign next = rst ? 32'd0 : (en ? count + 32'd1 : count);
endmodule
