// ---------------------------------------------------------------------------------------------
// FA_CSRC_X1.v: functional model of the current-source BBL-PT adder
// ---------------------------------------------------------------------------------------------
// No timing yet; delays come with the Liberty tables. VBN and VBP have no logic function.
module FA_CSRC_X1 (A, B, CI, S, CO, VDD, VSS, VBN, VBP);
  input A, B, CI;
  output S, CO;
  inout VDD, VSS;
  input VBN, VBP;
  assign S = A ^ B ^ CI;
  assign CO = (A & B) | (CI & (A | B));
endmodule
