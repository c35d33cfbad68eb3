// Testbench: the kit's sg13g2_sdfbbp_1 with SET_B and RESET_B both low, from a stored 0 and from a
// stored 1, and then released in each order. Each line prints Q and Q_N after a step.
`timescale 1ns/10ps
module sdfbbp_1_set_reset;
  reg clk = 0, d = 0, scd = 0, sce = 0, set_b = 1, reset_b = 1;
  wire q, q_n;
  integer order;

  sg13g2_sdfbbp_1 dut (.Q(q), .Q_N(q_n), .CLK(clk), .D(d), .RESET_B(reset_b), .SCD(scd), .SCE(sce),
                       .SET_B(set_b));

  initial begin
    for (order = 0; order < 2; order = order + 1) begin
      // store 1 - order with a clock edge
      d = (order == 0);
      #5 clk = 1;
      #5 clk = 0;
      #5 $display("stored q=%b q_n=%b", q, q_n);
      set_b = 0;
      reset_b = 0;
      #5 $display("both low q=%b q_n=%b", q, q_n);
      if (order == 0) begin
        reset_b = 1;
        #5 $display("RESET_B released q=%b q_n=%b", q, q_n);
        set_b = 1;
        #5 $display("SET_B released q=%b q_n=%b", q, q_n);
      end else begin
        set_b = 1;
        #5 $display("SET_B released q=%b q_n=%b", q, q_n);
        reset_b = 1;
        #5 $display("RESET_B released q=%b q_n=%b", q, q_n);
      end
    end
    $finish;
  end
endmodule
