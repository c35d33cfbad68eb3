// Four sg13g2_sdfbbp_1 in a scan chain, for the Yosys mapping check of a library whose only flop has
// a scan mux, which Yosys's dfflibmap does not infer. Each stage takes din in normal mode and the
// stage before it in scan mode, and a buffer drives the output.
module scan_chain (
    input  wire clk,
    input  wire rst_n,
    input  wire set_n,
    input  wire scan_en,
    input  wire scan_in,
    input  wire [3:0] din,
    output wire dout
);
    wire [3:0] q;
    wire [3:0] q_n;

    sg13g2_sdfbbp_1 s0 (.CLK(clk), .D(din[0]), .SCD(scan_in), .SCE(scan_en), .RESET_B(rst_n), .SET_B(set_n),
                        .Q(q[0]), .Q_N(q_n[0]));
    sg13g2_sdfbbp_1 s1 (.CLK(clk), .D(din[1]), .SCD(q[0]), .SCE(scan_en), .RESET_B(rst_n), .SET_B(set_n),
                        .Q(q[1]), .Q_N(q_n[1]));
    sg13g2_sdfbbp_1 s2 (.CLK(clk), .D(din[2]), .SCD(q[1]), .SCE(scan_en), .RESET_B(rst_n), .SET_B(set_n),
                        .Q(q[2]), .Q_N(q_n[2]));
    sg13g2_sdfbbp_1 s3 (.CLK(clk), .D(din[3]), .SCD(q[2]), .SCE(scan_en), .RESET_B(rst_n), .SET_B(set_n),
                        .Q(q[3]), .Q_N(q_n[3]));
    sg13g2_buf_4 out (.A(q[3]), .X(dout));
endmodule
