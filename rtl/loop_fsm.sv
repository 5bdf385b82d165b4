`timescale 1ns / 1ps
// loop_fsm: coarse search, tracking, fail and the code register of the DLL. Clock ck4.
//
// Detector word pdw[3:0]: four decisions at the input rate (1 = late: the line is longer than
// one period, so N+1 speeds it up). Majority of four: >= 3 late is late, <= 1 late is early,
// 2-2 is a tie.
//
// Latency (R5). The code leaves this register at ck4 edge k (input edge 4k); the line's own
// code register takes it at k+1 (input edge 4k+4); input edge 4k+5 is the first launched
// wholly under it. Its decision fires on the next tap0 edge, is retimed at input edge 4k+7
// and shifted in at 4k+8; the hold register at k+3 (input edge 4k+12) holds the decisions on
// the edges launched at 4k+6..4k+9, and this logic acts on that word at k+4. So a word is
// taken wholly under the current code once WAIT = 3 edges have passed since the code changed
// (age == WAIT). There is one input cycle of margin: a detector one input cycle slower still
// works (checked in the smoke test); two or more need WAIT = 4.
//
// States (status bits [5:3] and dout[15:13]):
//   0 SEARCH  ladder of 15 codes from the fastest; one word under each; stop at the first
//             late (or tie) after an early has been seen (one period, R3). Late before any
//             early is passed over (line under half a period). No turn by (1,0): FAIL.
//   1 SLEW    tracking at one unit per ck4 cycle from each word's majority until the
//             majority first reverses (the reversing word still steps).
//   2 TRACK   one unit per word taken wholly under the current code; 2-2 holds (R5).
//   3 IDLE    enable = 0: the code holds, no step, lock 0. Setting enable starts a search.
//   4 PARK    restart set (a level, R8): code parked at (7,32); the search starts when it
//             is cleared (IDLE instead if enable = 0). Clears FAIL.
//   5 FAIL    sticky: code parked at (7,32) until a restart (R6).
//   6, 7      unused: go to SEARCH from the first code (R9).
// Fail in SLEW/TRACK: a clamp (48 or 399) held while 16 acted majorities push into it (R6).
// preset_go (one-cycle pulse) loads the preset and tracks from it at once (SLEW, starting
// on the first word taken wholly under it), skipping the search; with enable = 0 it loads the
// code and holds it (IDLE): a manual code. It is ignored in FAIL. It takes priority over
// restart for the one cycle in which it arrives, so one write that clears restart and sets
// preset_go works; a restart still set afterwards parks the code.
module loop_fsm #(
    parameter int WAIT = 3
) (
    input  logic       clk,          // ck4
    input  logic       rst_n,        // synchronised reset, active low
    input  logic [3:0] pdw,          // detector word, 1 = late
    input  logic       enable,
    input  logic       restart,      // level
    input  logic       preset_go,    // one-cycle pulse
    input  logic [8:0] preset_code,  // {coarse, fine}, clipped to 48..399, coarse 1..7
    output logic [8:0] code,         // {c8..c6 coarse 48/96/192, c5..c0 fine 1..32}
    output logic [2:0] state,
    output logic       fail,
    output logic       trk,          // tracking with a direction known (to the lock detector)
    output logic       act_late,     // the word acted on at this edge was late ...
    output logic       act_early     // ... or early (to the loss-of-lock count)
);
  localparam logic [2:0] SEARCH = 3'd0, SLEW = 3'd1, TRACK = 3'd2, IDLE = 3'd3,
                         PARK = 3'd4, FAIL = 3'd5;
  localparam logic [8:0] PARK_CODE = {3'd7, 6'd32};  // N = 368, the search's first code
  localparam int AW = $clog2(WAIT + 1);
  localparam logic [AW-1:0] AGE_CLEAN = AW'(WAIT);

  // Search ladder, fastest first: N = 368 320 272 248 224 200 176 150 128 108 90 75 63 53 48.
  // No step above 1.2x, so the detector's late window cannot be jumped (R3).
  function automatic logic [8:0] ladder(input logic [3:0] i);
    case (i)
      4'd0:    ladder = {3'd7, 6'd32};
      4'd1:    ladder = {3'd6, 6'd32};
      4'd2:    ladder = {3'd5, 6'd32};
      4'd3:    ladder = {3'd4, 6'd56};
      4'd4:    ladder = {3'd4, 6'd32};
      4'd5:    ladder = {3'd3, 6'd56};
      4'd6:    ladder = {3'd3, 6'd32};
      4'd7:    ladder = {3'd2, 6'd54};
      4'd8:    ladder = {3'd2, 6'd32};
      4'd9:    ladder = {3'd1, 6'd60};
      4'd10:   ladder = {3'd1, 6'd42};
      4'd11:   ladder = {3'd1, 6'd27};
      4'd12:   ladder = {3'd1, 6'd15};
      4'd13:   ladder = {3'd1, 6'd5};
      4'd14:   ladder = {3'd1, 6'd0};
      default: ladder = {3'd7, 6'd32};
    endcase
  endfunction

  // ---- registers
  logic [2:0]    st, st_n;
  logic [8:0]    code_q, code_n;
  logic [3:0]    idx, idx_n;        // ladder step
  logic [AW-1:0] age, age_n;        // ck4 edges since the code last changed, saturating
  logic          seen, seen_n;      // an early word was seen in this search
  logic          dir, dir_n;        // SLEW run direction, 1 = up (late)
  logic          dv, dv_n;          // a direction is known (tracking has begun)
  logic [4:0]    clamp_cnt, clamp_n;  // acted majorities pushing into a clamp

  // ---- majority of four
  logic [2:0] nlate;
  logic       maj_late, maj_early;
  assign nlate     = {2'b0, pdw[0]} + {2'b0, pdw[1]} + {2'b0, pdw[2]} + {2'b0, pdw[3]};
  assign maj_late  = (nlate >= 3'd3);
  assign maj_early = (nlate <= 3'd1);

  logic clean;
  assign clean = (age == AGE_CLEAN);

  // ---- one step in N
  logic       step_up, step_dn;
  logic [8:0] up_code, dn_code, stepped;
  logic       at_lo, at_hi;
  code_step u_step (
      .code   (code_q),
      .up_code(up_code),
      .dn_code(dn_code),
      .at_lo  (at_lo),
      .at_hi  (at_hi)
  );

  logic go_search;  // begin a search at the first ladder code

  always_comb begin
    st_n      = st;
    code_n    = code_q;
    idx_n     = idx;
    age_n     = clean ? age : age + 1'b1;
    seen_n    = seen;
    dir_n     = dir;
    dv_n      = dv;
    clamp_n   = clamp_cnt;
    step_up   = 1'b0;
    step_dn   = 1'b0;
    act_late  = 1'b0;
    act_early = 1'b0;
    go_search = 1'b0;
    stepped   = code_q;

    if (preset_go && st != FAIL) begin
      st_n   = enable ? SLEW : IDLE;
      code_n = preset_code;
      age_n  = '0;
      dv_n   = 1'b0;
    end else if (restart) begin
      st_n   = PARK;
      code_n = PARK_CODE;
      dv_n   = 1'b0;
    end else begin
      case (st)
        SEARCH: begin
          if (!enable) begin
            st_n = IDLE;
          end else if (clean) begin
            if (!maj_early && seen) begin
              // The turn: this code is one period (or within a step of it). Track from here.
              st_n = SLEW;
              if (maj_late) begin
                dv_n     = 1'b1;
                dir_n    = 1'b1;
                step_up  = 1'b1;
                act_late = 1'b1;
              end else begin
                dv_n = 1'b0;  // a tie at the turn: the next word sets the direction
              end
            end else begin
              if (maj_early) seen_n = 1'b1;
              if (idx >= 4'd14) begin
                st_n   = FAIL;  // no turn by (1,0)
                code_n = PARK_CODE;
              end else begin
                idx_n  = idx + 4'd1;
                code_n = ladder(idx + 4'd1);
                age_n  = '0;
              end
            end
          end
        end

        SLEW: begin
          if (!enable) begin
            st_n = IDLE;
          end else if (!dv) begin
            // Wait for a word wholly under the loaded code, then go its way.
            if (clean && (maj_late || maj_early)) begin
              dv_n      = 1'b1;
              dir_n     = maj_late;
              step_up   = maj_late;
              step_dn   = maj_early;
              act_late  = maj_late;
              act_early = maj_early;
            end
          end else begin
            step_up   = maj_late;
            step_dn   = maj_early;
            act_late  = maj_late;
            act_early = maj_early;
            if ((dir && maj_early) || (!dir && maj_late)) st_n = TRACK;  // first reversal
          end
        end

        TRACK: begin
          if (!enable) begin
            st_n = IDLE;
          end else if (clean) begin
            step_up   = maj_late;
            step_dn   = maj_early;
            act_late  = maj_late;
            act_early = maj_early;
          end
        end

        IDLE: begin
          if (enable) go_search = 1'b1;
        end

        PARK: begin
          // restart is clear here
          if (enable) go_search = 1'b1;
          else st_n = IDLE;
        end

        FAIL: begin
          code_n = PARK_CODE;
        end

        default: go_search = 1'b1;  // unused encodings (R9)
      endcase

      // A step; age restarts only when the code really moves (not at a clamp).
      if (step_up || step_dn) begin
        stepped = step_up ? up_code : dn_code;
        code_n  = stepped;
        if (stepped != code_q) age_n = '0;
      end

      // Fail at a clamp held while the acted majorities push into it (R6).
      if (st == SLEW || st == TRACK) begin
        if ((at_hi && act_late) || (at_lo && act_early)) begin
          if (clamp_cnt == 5'd15) begin
            st_n    = FAIL;
            code_n  = PARK_CODE;
            clamp_n = '0;
          end else begin
            clamp_n = clamp_cnt + 5'd1;
          end
        end else if (!(at_hi || at_lo) || act_late || act_early) begin
          clamp_n = '0;  // off the clamp, or a majority pushing away from it
        end
      end else begin
        clamp_n = '0;
      end

      if (go_search) begin
        st_n   = SEARCH;
        idx_n  = 4'd0;
        code_n = ladder(4'd0);
        age_n  = '0;
        seen_n = 1'b0;
        dv_n   = 1'b0;
      end
    end
  end

  // Reset: search from the first ladder code (enable is 1 after reset, so the search starts
  // by itself when reset is released).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st        <= SEARCH;
      code_q    <= PARK_CODE;
      idx       <= 4'd0;
      age       <= '0;
      seen      <= 1'b0;
      dir       <= 1'b0;
      dv        <= 1'b0;
      clamp_cnt <= '0;
    end else begin
      st        <= st_n;
      code_q    <= code_n;
      idx       <= idx_n;
      age       <= age_n;
      seen      <= seen_n;
      dir       <= dir_n;
      dv        <= dv_n;
      clamp_cnt <= clamp_n;
    end
  end

  assign code  = code_q;
  assign state = st;
  assign fail  = (st == FAIL);
  assign trk   = ((st == SLEW) && dv) || (st == TRACK);
endmodule
