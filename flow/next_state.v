// Next-state logic of flow/counter.v, for mapping with our own libraries, which hold no flip-flop
module next_state (count, en, rst, next);
  input [15:0] count;
  input en, rst;
  output [15:0] next;

  assign next = rst ? 16'd0 : (en ? count + 16'd1 : count);
endmodule
