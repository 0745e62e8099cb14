// A 4-bit adder in behavioural Verilog, for Yosys to map onto the library.
module add4 (input [3:0] a, input [3:0] b, output [4:0] y);
  assign y = a + b;
endmodule
