`timescale 1ns / 1ps
// code_step: the codes one unit above and below the present one, exact in N = 48*coarse + fine.
//   up:   (c, 63) -> (c+1, 16)   carry,  48(c+1)+16 = 48c+64
//   down: (c, 0)  -> (c-1, 47)   borrow, 48(c-1)+47 = 48c-1
// Clamps at N = 48 = (1,0) and N = 399 = (7,63): there the code stays. Coarse stays in 1..7
// for every code the logic makes (ladder, park code, clipped preset), so the clamps are the
// only ends. Both candidates are formed from the code alone (no select input), so the
// tracking logic picks one without a loop through this block.
module code_step (
    input  logic [8:0] code,     // {coarse[2:0], fine[5:0]}
    output logic [8:0] up_code,  // late: N+1
    output logic [8:0] dn_code,  // early: N-1
    output logic       at_lo,    // N = 48
    output logic       at_hi     // N = 399
);
  logic [2:0] c;
  logic [5:0] f;

  assign c     = code[8:6];
  assign f     = code[5:0];
  assign at_lo = (c == 3'd1) && (f == 6'd0);
  assign at_hi = (c == 3'd7) && (f == 6'd63);

  assign up_code = at_hi ? code : (f == 6'd63) ? {c + 3'd1, 6'd16} : {c, f + 6'd1};
  assign dn_code = at_lo ? code : (f == 6'd0) ? {c - 3'd1, 6'd47} : {c, f - 6'd1};
endmodule
