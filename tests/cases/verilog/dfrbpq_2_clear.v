// Testbench: the kit's sg13g2_dfrbpq_2 stores a 1, then RESET_B goes low and CLK and D take every
// pair of levels and every edge while Q is printed after each step.
`timescale 1ns/10ps
module dfrbpq_2_clear;
  reg clk = 0, d = 1, reset_b = 1;
  wire q;
  integer step;

  sg13g2_dfrbpq_2 dut (.Q(q), .CLK(clk), .D(d), .RESET_B(reset_b));

  initial begin
    #5 clk = 1;
    #5 clk = 0;
    #5 $display("stored %b", q);
    reset_b = 0;
    #5 $display("cleared %b", q);
    for (step = 0; step < 8; step = step + 1) begin
      #5 clk = step[0];
      #5 d = step[1];
      #5 clk = ~clk;
      #5 $display("while clear clk=%b d=%b q=%b", clk, d, q);
    end
    reset_b = 1;
    #5 $display("released %b", q);
    d = 1;
    clk = 0;
    #5 clk = 1;
    #5 $display("after release %b", q);
    $finish;
  end
endmodule
