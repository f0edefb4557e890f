// Four-bit ALU (add, subtract, exclusive or, and) for the Yosys mapping tests
module alu4 (
  input      [3:0] a,
  input      [3:0] b,
  input      [1:0] operation,
  output reg [3:0] result
);

  always @* begin
    case (operation)
      2'd0: result = a + b;
      2'd1: result = a - b;
      2'd2: result = a ^ b;
      default: result = a & b;
    endcase
  end

endmodule
