// ----------------------------------------------------------------------------------------------------
// loop_fsm.sv  Search ladder, tracking, fail and code register
// ----------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module loop_fsm #(
    parameter int WAIT = 3
) (
    input  logic       clk,            // ck4
    input  logic       rst_n,
    input  logic [3:0] pdw,            // 1 = late
    input  logic       enable,
    input  logic       restart,        // level
    input  logic       preset_go,      // one-cycle pulse
    input  logic [8:0] preset_code,    // clipped to 48..399
    output logic [8:0] code,           // {coarse[2:0], fine[5:0]}
    output logic [2:0] state,
    output logic       fail,
    output logic       trk,
    output logic       act_late,
    output logic       act_early,
    output logic       fresh           // acted word taken wholly under the present code
);
  localparam logic [2:0] SEARCH = 3'd0, SLEW = 3'd1, TRACK = 3'd2, IDLE = 3'd3,
                         PARK = 3'd4, FAIL = 3'd5;
  localparam logic [8:0] PARK_CODE = {3'd7, 6'd32};
  localparam int AW = $clog2(WAIT + 1);
  localparam logic [AW-1:0] AGE_CLEAN = AW'(WAIT);
  localparam logic [4:0] PUSHES = 5'd16;

  // The hold register presents a word wholly under a new code on the third ck4 edge after the
  // code leaves this register (line register one edge, detector pipeline two), so a word is
  // clean once WAIT = 3 edges have passed. One input cycle of margin is left.

  // ---- search ladder, no step above 1.2x
  function automatic logic [8:0] ladder(input logic [3:0] i);
    case (i)
      4'd0:    ladder = {3'd7, 6'd32};  // 368
      4'd1:    ladder = {3'd6, 6'd32};  // 320
      4'd2:    ladder = {3'd5, 6'd32};  // 272
      4'd3:    ladder = {3'd4, 6'd56};  // 248
      4'd4:    ladder = {3'd4, 6'd32};  // 224
      4'd5:    ladder = {3'd3, 6'd56};  // 200
      4'd6:    ladder = {3'd3, 6'd32};  // 176
      4'd7:    ladder = {3'd2, 6'd54};  // 150
      4'd8:    ladder = {3'd2, 6'd32};  // 128
      4'd9:    ladder = {3'd1, 6'd60};  // 108
      4'd10:   ladder = {3'd1, 6'd42};  // 90
      4'd11:   ladder = {3'd1, 6'd27};  // 75
      4'd12:   ladder = {3'd1, 6'd15};  // 63
      4'd13:   ladder = {3'd1, 6'd5};   // 53
      4'd14:   ladder = {3'd1, 6'd0};   // 48
      default: ladder = {3'd7, 6'd32};
    endcase
  endfunction

  // ---- registers
  logic [2:0]    st, st_n;
  logic [8:0]    code_q, code_n;
  logic [3:0]    idx, idx_n;
  logic [AW-1:0] age, age_n;
  logic          seen, seen_n;
  logic          dir, dir_n;
  logic          dv, dv_n;
  logic [4:0]    clamp_cnt, clamp_n;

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
  logic       near_lo, near_hi, zone_lo, zone_hi;
  code_step u_step (
      .code   (code_q),
      .up_code(up_code),
      .dn_code(dn_code),
      .near_lo(near_lo),
      .near_hi(near_hi),
      .zone_lo(zone_lo),
      .zone_hi(zone_hi)
  );

  logic go_search;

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

    // preset_go wins over restart for its one cycle, so one write can clear restart and load a
    // preset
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
              // turn: one period
              st_n = SLEW;
              if (maj_late) begin
                dv_n     = 1'b1;
                dir_n    = 1'b1;
                step_up  = 1'b1;
                act_late = 1'b1;
              end else begin
                dv_n = 1'b0;
              end
            end else begin
              // late before any early: under half a period, passed over
              if (maj_early) seen_n = 1'b1;
              if (idx >= 4'd14) begin
                st_n   = FAIL;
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
            if ((dir && maj_early) || (!dir && maj_late)) st_n = TRACK;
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
          if (enable) go_search = 1'b1;
          else st_n = IDLE;
        end

        FAIL: begin
          code_n = PARK_CODE;
        end

        default: go_search = 1'b1;
      endcase

      // ---- step; age restarts only when the code moves
      if (step_up || step_dn) begin
        stepped = step_up ? up_code : dn_code;
        code_n  = stepped;
        if (stepped != code_q) age_n = '0;
      end

      // ---- pushes at a clamp
      // A majority toward a clamp, taken at the clamp or the unit beside it, counts a push. The count
      // holds while the code stays within two units of the clamp, so one period within a unit of it,
      // where the code dithers against the clamp and lock is never set, also ends in fail.
      if (st == SLEW || st == TRACK) begin
        if ((near_hi && act_late) || (near_lo && act_early)) begin
          if (clamp_cnt == PUSHES - 5'd1) begin
            st_n    = FAIL;
            code_n  = PARK_CODE;
            clamp_n = '0;
          end else begin
            clamp_n = clamp_cnt + 5'd1;
          end
        end else if (!(zone_hi || zone_lo)) begin
          clamp_n = '0;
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
  assign fresh = clean;
endmodule
