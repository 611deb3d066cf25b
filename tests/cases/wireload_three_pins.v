module wireload_three_pins (a, b, c);
  input a;
  output b;
  output c;

  assign b = a;
  assign c = a;
endmodule
