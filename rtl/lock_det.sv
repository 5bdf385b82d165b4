`timescale 1ns / 1ps
// lock_det: lock and loss of lock. Clock ck4.
//
// Lock is set when the loop is tracking (trk: a direction known, so not in search, park,
// idle or fail), away from both clamps, and the code's span over the latest 16 cycles is at
// most 2 units (R5, R6): a sliding window. While tracking, the code moves at most one unit a
// cycle, so the window is kept as ages rather than 16 stored codes: up[j] counts the cycles
// since the code was last >= N+j, dn[j] since it was last <= N-j (j = 1..3, N the present
// code, saturating at 16). The window's highest code is N + (largest j with up[j] < 16), its
// lowest N - (largest j with dn[j] < 16). When N moves up one, up[j] takes up[j+1] and dn[j]
// takes dn[j-1] (dn[1] = the cycle just left); up[3] keeps its own count, which can only make
// the span look wider (lock later), never narrower.
// Once set, lock holds until:
//   - 8 majorities of one sign in a row while locked (2-2 words neither count nor break the
//     run): loss of lock, lol set;
//   - the code at a clamp while locked: loss of lock, lol set;
//   - tracking ends (restart, fail, enable cleared, preset loaded): lock drops; lol is set by
//     the restart (a level: lol is 1 all the while it is set) and not by the others.
// lol is sticky: cleared only by reset or by writing 1 to status bit 1 (lol_clr).
module lock_det (
    input  logic       clk,        // ck4
    input  logic       rst_n,      // synchronised reset, active low
    input  logic [8:0] code,       // {coarse, fine}
    input  logic       trk,
    input  logic       act_late,   // majority of the word acted on this cycle
    input  logic       act_early,
    input  logic       restart,
    input  logic       lol_clr,    // one-cycle pulse
    output logic       lock,
    output logic       lol
);
  logic [8:0] n;  // N = 48*coarse + fine
  assign n = ({6'd0, code[8:6]} << 5) + ({6'd0, code[8:6]} << 4) + {3'd0, code[5:0]};

  logic at_clamp;
  assign at_clamp = (n == 9'd48) || (n == 9'd399);

  // ---- span of the code over the latest 16 cycles
  localparam logic [4:0] OLD = 5'd16;  // saturated age: outside the window
  logic [8:0] n_prev;
  logic [4:0] up1, up2, up3, dn1, dn2, dn3;
  logic [4:0] valid;  // consecutive qualifying cycles, saturating at 16
  logic       qual, mv_up, mv_dn;
  logic [1:0] hi_off, lo_off;

  assign qual  = trk && !at_clamp;
  assign mv_up = (n == n_prev + 9'd1);
  assign mv_dn = (n + 9'd1 == n_prev);

  function automatic logic [4:0] older(input logic [4:0] a);
    return (a >= OLD) ? OLD : a + 5'd1;
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n_prev <= '0;
      valid  <= '0;
      {up1, up2, up3, dn1, dn2, dn3} <= {6{OLD}};
    end else begin
      n_prev <= n;
      if (!qual) begin
        valid <= '0;
        {up1, up2, up3, dn1, dn2, dn3} <= {6{OLD}};
      end else if (valid == 5'd0 || !(mv_up || mv_dn || n == n_prev)) begin
        // first qualifying cycle (or a jump, which tracking never makes): a new window
        valid <= 5'd1;
        {up1, up2, up3, dn1, dn2, dn3} <= {6{OLD}};
      end else begin
        valid <= (valid >= OLD) ? OLD : valid + 5'd1;
        if (mv_up) begin
          up1 <= older(up2);
          up2 <= older(up3);
          up3 <= older(up3);
          dn1 <= 5'd1;
          dn2 <= older(dn1);
          dn3 <= older(dn2);
        end else if (mv_dn) begin
          dn1 <= older(dn2);
          dn2 <= older(dn3);
          dn3 <= older(dn3);
          up1 <= 5'd1;
          up2 <= older(up1);
          up3 <= older(up2);
        end else begin
          up1 <= older(up1);
          up2 <= older(up2);
          up3 <= older(up3);
          dn1 <= older(dn1);
          dn2 <= older(dn2);
          dn3 <= older(dn3);
        end
      end
    end
  end

  // ages below 16 lie inside the window of the present and 15 earlier cycles
  assign hi_off = (up3 < OLD) ? 2'd3 : (up2 < OLD) ? 2'd2 : (up1 < OLD) ? 2'd1 : 2'd0;
  assign lo_off = (dn3 < OLD) ? 2'd3 : (dn2 < OLD) ? 2'd2 : (dn1 < OLD) ? 2'd1 : 2'd0;

  logic narrow;  // span over the window <= 2, with 16 qualifying cycles in it
  assign narrow = (valid >= OLD) && ({1'b0, hi_off} + {1'b0, lo_off} <= 3'd2);

  // ---- same-sign majorities while locked
  logic [3:0] same;  // length of the present run of one sign
  logic       sign;  // 1 = late
  logic       lose;
  assign lose = lock && (at_clamp ||
                         (same == 4'd7 && ((act_late && sign) || (act_early && !sign))));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      same <= '0;
      sign <= 1'b0;
    end else if (!lock || lose) begin
      same <= '0;
      sign <= 1'b0;
    end else if (act_late || act_early) begin
      if (same != 4'd0 && sign == act_late) same <= same + 4'd1;
      else same <= 4'd1;
      sign <= act_late;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock <= 1'b0;
      lol  <= 1'b0;
    end else begin
      if (!trk || lose) lock <= 1'b0;
      else if (narrow && qual) lock <= 1'b1;

      if (restart || lose) lol <= 1'b1;
      else if (lol_clr) lol <= 1'b0;
    end
  end
endmodule
