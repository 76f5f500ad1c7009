// ---------------------------------------------------------------------------------------------
// rca8_kit.v: 8-bit ripple-carry chain of one full adder
// ---------------------------------------------------------------------------------------------
module kit_full_adder (a, b, ci, s, co);
  input a, b, ci;
  output s, co;
  assign s = a ^ b ^ ci;
  assign co = (a & b) | (a & ci) | (b & ci);
endmodule

module rca8_kit (kit_a, kit_b, kit_ci, kit_s, kit_co);
  input [7:0] kit_a;
  input [7:0] kit_b;
  input kit_ci;
  output [7:0] kit_s;
  output kit_co;
  wire [8:0] carry;

  // Carry of bit i enters bit i + 1, as in rca8_all
  assign carry[0] = kit_ci;
  assign kit_co = carry[8];
  kit_full_adder kit_bit0 (.a(kit_a[0]), .b(kit_b[0]), .ci(carry[0]), .s(kit_s[0]), .co(carry[1]));
  kit_full_adder kit_bit1 (.a(kit_a[1]), .b(kit_b[1]), .ci(carry[1]), .s(kit_s[1]), .co(carry[2]));
  kit_full_adder kit_bit2 (.a(kit_a[2]), .b(kit_b[2]), .ci(carry[2]), .s(kit_s[2]), .co(carry[3]));
  kit_full_adder kit_bit3 (.a(kit_a[3]), .b(kit_b[3]), .ci(carry[3]), .s(kit_s[3]), .co(carry[4]));
  kit_full_adder kit_bit4 (.a(kit_a[4]), .b(kit_b[4]), .ci(carry[4]), .s(kit_s[4]), .co(carry[5]));
  kit_full_adder kit_bit5 (.a(kit_a[5]), .b(kit_b[5]), .ci(carry[5]), .s(kit_s[5]), .co(carry[6]));
  kit_full_adder kit_bit6 (.a(kit_a[6]), .b(kit_b[6]), .ci(carry[6]), .s(kit_s[6]), .co(carry[7]));
  kit_full_adder kit_bit7 (.a(kit_a[7]), .b(kit_b[7]), .ci(carry[7]), .s(kit_s[7]), .co(carry[8]));
endmodule
