`timescale 1ns / 1ps
// strobe_ctrl: digital controller of the Ennea-Strobe DLL. One clock, ck4 (input clock / 4,
// from the divider on clk_r, never through a tuned cell).
//   reset_sync  reset asserted asynchronously, released through two flops (R9)
//   regs        register block, two-phase write handshake (R10)
//   loop_fsm    search ladder, tracking, fail, code register (R3, R5, R6, R8)
//   lock_det    lock and sticky loss of lock (R5, R6)
// After reset: enable = 1, so the search starts by itself from reset, from N = 368.
// Detector word to code: a word presented on pdw before a ck4 edge moves code at that edge
// (one ck4 cycle from the hold register's edge); the line's own register takes it one edge
// later.
module strobe_ctrl #(
    parameter int WAIT = 3  // ck4 edges from a code change to a word wholly under it
) (
    input  logic       ck4,
    input  logic       rst_n,   // asynchronous assert, synchronised release
    input  logic [3:0] pdw,     // detector word, 1 = late
    input  logic       wreq,    // two-phase write request
    input  logic [2:0] waddr,
    input  logic [7:0] wdata,
    output logic       wack,
    input  logic [2:0] raddr,
    output logic [7:0] rdata,
    output logic [8:0] code,    // c0..c5 fine 1..32, c6..c8 coarse 48/96/192
    output logic       lock,
    output logic       lol,
    output logic       fail,
    output logic [2:0] state    // 0 search, 1 slew, 2 track, 3 idle, 4 park, 5 fail
);
  logic rst_s_n;
  logic enable, restart, preset_go, lol_clr;
  logic [8:0] preset_code;
  logic trk, act_late, act_early;

  reset_sync u_rst (
      .clk   (ck4),
      .arst_n(rst_n),
      .rst_n (rst_s_n)
  );

  regs u_regs (
      .clk        (ck4),
      .rst_n      (rst_s_n),
      .wreq       (wreq),
      .waddr      (waddr),
      .wdata      (wdata),
      .wack       (wack),
      .raddr      (raddr),
      .rdata      (rdata),
      .code       (code),
      .lock       (lock),
      .lol        (lol),
      .fail       (fail),
      .state      (state),
      .enable     (enable),
      .restart    (restart),
      .preset_go  (preset_go),
      .lol_clr    (lol_clr),
      .preset_code(preset_code)
  );

  loop_fsm #(
      .WAIT(WAIT)
  ) u_fsm (
      .clk        (ck4),
      .rst_n      (rst_s_n),
      .pdw        (pdw),
      .enable     (enable),
      .restart    (restart),
      .preset_go  (preset_go),
      .preset_code(preset_code),
      .code       (code),
      .state      (state),
      .fail       (fail),
      .trk        (trk),
      .act_late   (act_late),
      .act_early  (act_early)
  );

  lock_det u_lock (
      .clk      (ck4),
      .rst_n    (rst_s_n),
      .code     (code),
      .trk      (trk),
      .act_late (act_late),
      .act_early(act_early),
      .restart  (restart),
      .lol_clr  (lol_clr),
      .lock     (lock),
      .lol      (lol)
  );
endmodule
