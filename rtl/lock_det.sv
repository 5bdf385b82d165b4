// ----------------------------------------------------------------------------------------------------
// lock_det.sv  Lock and sticky loss of lock
// ----------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module lock_det (
    input  logic       clk,        // ck4
    input  logic       rst_n,
    input  logic [8:0] code,
    input  logic       trk,
    input  logic       act_late,
    input  logic       act_early,
    input  logic       fresh,
    input  logic       restart,
    input  logic       lol_clr,    // one-cycle pulse
    output logic       lock,
    output logic       lol
);
  // A run of LOSE_RUN fresh words of one sign drops lock. The longest correction in lock is a
  // 60 mV supply step at the slow corner's 400 MHz lock code: the master moves by 14 % (ss, 125 C,
  // schematic, scratch run at N = 218), which the slow model table of the current cell turns into
  // 79 steps of one sign (N = 233 to 312), each on its own fresh word. Temperature moves far
  // slower than the 25 units/us the loop tracks at 400 MHz and builds no run. 128 leaves room.
  localparam logic [7:0] LOSE_RUN = 8'd128;

  logic [8:0] n;
  assign n = ({6'd0, code[8:6]} << 5) + ({6'd0, code[8:6]} << 4) + {3'd0, code[5:0]};

  logic at_clamp;
  assign at_clamp = (n == 9'd48) || (n == 9'd399);

  // ---- span over the latest 16 cycles
  // Tracking moves the code one unit at most, so ages replace 16 stored codes: up[j] counts the
  // cycles since the code was last >= N+j, dn[j] since it was last <= N-j. up3 and dn3 keep
  // their own count on a move away, which can only widen the span.
  localparam logic [4:0] OLD = 5'd16;
  logic [8:0] n_prev;
  logic [4:0] up1, up2, up3, dn1, dn2, dn3;
  logic [4:0] valid;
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

  assign hi_off = (up3 < OLD) ? 2'd3 : (up2 < OLD) ? 2'd2 : (up1 < OLD) ? 2'd1 : 2'd0;
  assign lo_off = (dn3 < OLD) ? 2'd3 : (dn2 < OLD) ? 2'd2 : (dn1 < OLD) ? 2'd1 : 2'd0;

  logic narrow;
  assign narrow = (valid >= OLD) && ({1'b0, hi_off} + {1'b0, lo_off} <= 3'd2);

  // ---- same-sign run, one count a fresh word
  logic [7:0] same;
  logic       sign;
  logic       word_late, word_early, lose;
  assign word_late  = act_late && fresh;
  assign word_early = act_early && fresh;
  assign lose = lock && (at_clamp ||
                         (same == LOSE_RUN - 8'd1 && ((word_late && sign) || (word_early && !sign))));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      same <= '0;
      sign <= 1'b0;
    end else if (!lock || lose) begin
      same <= '0;
      sign <= 1'b0;
    end else if (word_late || word_early) begin
      if (same != 8'd0 && sign == word_late) same <= same + 8'd1;
      else same <= 8'd1;
      sign <= word_late;
    end
  end

  // ---- lock, lol
  // lol clears only by a write of 1 while restart is clear; restart holds it at 1.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock <= 1'b0;
      lol  <= 1'b0;
    end else begin
      if (!trk || restart || lose) lock <= 1'b0;
      else if (narrow && qual) lock <= 1'b1;

      if (restart || lose) lol <= 1'b1;
      else if (lol_clr) lol <= 1'b0;
    end
  end
endmodule
