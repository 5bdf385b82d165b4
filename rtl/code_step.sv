// ----------------------------------------------------------------------------------------------------
// code_step.sv  Codes one unit above and below, with carry
// ----------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module code_step (
    input  logic [8:0] code,     // {coarse[2:0], fine[5:0]}
    output logic [8:0] up_code,
    output logic [8:0] dn_code,
    output logic       at_lo,    // N = 48
    output logic       at_hi     // N = 399
);
  logic [2:0] c;
  logic [5:0] f;

  assign c     = code[8:6];
  assign f     = code[5:0];
  assign at_lo = (c == 3'd1) && (f == 6'd0);
  assign at_hi = (c == 3'd7) && (f == 6'd63);

  // carry (c, 63) -> (c+1, 16), borrow (c, 0) -> (c-1, 47): both exact in N
  assign up_code = at_hi ? code : (f == 6'd63) ? {c + 3'd1, 6'd16} : {c, f + 6'd1};
  assign dn_code = at_lo ? code : (f == 6'd0) ? {c - 3'd1, 6'd47} : {c, f - 6'd1};
endmodule
