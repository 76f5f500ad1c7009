// ---------------------------------------------------------------------------------------------
// FA_CPL_X1.v: functional model of the CPL full adder
// ---------------------------------------------------------------------------------------------
// No timing yet; delays come with the Liberty tables. Each input must be driven with its
// complement; VBN and VBP have no logic function.
module FA_CPL_X1 (A, AN, B, BN, CI, CIN, S, SN, CO, CON, VDD, VSS, VBN, VBP);
  input A, AN, B, BN, CI, CIN;
  output S, SN, CO, CON;
  inout VDD, VSS;
  input VBN, VBP;
  assign S = A ^ B ^ CI;
  assign SN = ~(A ^ B ^ CI);
  assign CO = (A & B) | (CI & (A | B));
  assign CON = ~((A & B) | (CI & (A | B)));
endmodule
