// ----------------------------------------------------------------------------------------------------
// code_step.sv  Codes one unit above and below, with carry
// ----------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module code_step (
    input  logic [8:0] code,     // {coarse[2:0], fine[5:0]}
    output logic [8:0] up_code,
    output logic [8:0] dn_code,
    output logic       near_lo,  // N <= 49
    output logic       near_hi,  // N >= 398
    output logic       zone_lo,  // N <= 50
    output logic       zone_hi   // N >= 397
);
  logic [2:0] c;
  logic [5:0] f;
  logic       at_lo, at_hi;

  assign c     = code[8:6];
  assign f     = code[5:0];
  assign at_lo = (c == 3'd1) && (f == 6'd0);
  assign at_hi = (c == 3'd7) && (f == 6'd63);

  // N = 48..50 and 397..399 are held only in bands 1 and 7
  assign near_lo = (c == 3'd1) && (f <= 6'd1);
  assign near_hi = (c == 3'd7) && (f >= 6'd62);
  assign zone_lo = (c == 3'd1) && (f <= 6'd2);
  assign zone_hi = (c == 3'd7) && (f >= 6'd61);

  // carry (c, 63) -> (c+1, 16), borrow (c, 0) -> (c-1, 47): both exact in N
  assign up_code = at_hi ? code : (f == 6'd63) ? {c + 3'd1, 6'd16} : {c, f + 6'd1};
  assign dn_code = at_lo ? code : (f == 6'd0) ? {c - 3'd1, 6'd47} : {c, f - 6'd1};
endmodule
