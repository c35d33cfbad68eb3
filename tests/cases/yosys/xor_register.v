// Registered XOR of two inputs. The XOR needs a logic cell that our Liberty does not have.
module xor_register (
    input  wire clk,
    input  wire rst_n,
    input  wire a,
    input  wire b,
    output reg  q
);
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            q <= 1'b0;
        else
            q <= a ^ b;
endmodule
