// Times a[0] to co through the ripple chain, annotated with the SDF file given as +sdf=FILE.
`timescale 1ns/1ps
module chain_tb;
  reg [3:0] a;
  reg [3:0] b;
  reg ci;
  wire [3:0] s;
  wire co;
  reg [8*1024-1:0] sdf;
  realtime start;

  chain dut (.a(a), .b(b), .ci(ci), .s(s), .co(co));

  initial begin
    if (!$value$plusargs("sdf=%s", sdf)) begin
      $display("ERROR no +sdf=FILE");
      $finish;
    end
    $sdf_annotate(sdf, dut);

    // b = 1110 with ci = 1 makes every stage propagate, so a[0] moves co
    a = 4'b0000;
    b = 4'b1110;
    ci = 1'b1;

    #10 start = $realtime;
    a[0] = 1'b1;
    @(co) $display("RISE %.4f", $realtime - start);

    #10 start = $realtime;
    a[0] = 1'b0;
    @(co) $display("FALL %.4f", $realtime - start);
    $finish;
  end
endmodule
