// Four-stage shift register cleared while rst_n is low, for the Yosys mapping check.
module shift_register (
    input  wire clk,
    input  wire rst_n,
    input  wire din,
    output wire dout
);
    reg [3:0] stages;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            stages <= 4'b0;
        else
            stages <= {stages[2:0], din};

    assign dout = stages[3];
endmodule
