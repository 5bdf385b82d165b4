// ----------------------------------------------------------------------------------------------------
// strobe_ctrl.sv  DLL controller: search, tracking, lock and registers
// ----------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module strobe_ctrl #(
    parameter int WAIT  = 3,
    parameter int GUARD = 2
) (
    input  logic       ck4,
    input  logic       por_n,   // power-on reset, the only one that moves scode
    input  logic       rst_n,   // logic reset; both assert asynchronously, release synchronised
    input  logic [3:0] pdw,     // 1 = late, pdw[0] oldest
    input  logic       wreq,
    input  logic [2:0] waddr,
    input  logic [7:0] wdata,
    output logic       wack,
    input  logic [2:0] raddr,
    output logic [7:0] rdata,
    output logic [8:0] code,    // c8..c6 coarse, c5..c0 fine
    output logic [8:0] scode,   // slave lanes, moved only in a granted window
    output logic       upd_req,
    input  logic       upd_ack, // controller's grant, any clock
    output logic       lock,
    output logic       lol,
    output logic       fail,
    output logic       lane_ready,
    output logic [2:0] state    // 0 search, 1 slew, 2 track, 3 idle, 4 park, 5 fail
);
  logic por_s_n, rst_s_n;
  logic enable, restart, preset_go, lol_clr;
  logic [8:0] preset_code;
  logic trk, act_late, act_early, fresh;

  reset_sync u_por (
      .clk   (ck4),
      .arst_n(por_n),
      .rst_n (por_s_n)
  );

  reset_sync u_rst (
      .clk   (ck4),
      .arst_n(rst_n && por_n),
      .rst_n (rst_s_n)
  );

  regs u_regs (
      .clk          (ck4),
      .rst_n        (rst_s_n),
      .wreq         (wreq),
      .waddr        (waddr),
      .wdata        (wdata),
      .wack         (wack),
      .raddr        (raddr),
      .rdata        (rdata),
      .code         (code),
      .lock         (lock),
      .lol          (lol),
      .fail         (fail),
      .lane_ready   (lane_ready),
      .state        (state),
      .enable       (enable),
      .restart      (restart),
      .preset_go    (preset_go),
      .lol_clr      (lol_clr),
      .preset_code  (preset_code)
  );

  loop_fsm #(
      .WAIT(WAIT)
  ) u_fsm (
      .clk          (ck4),
      .rst_n        (rst_s_n),
      .pdw          (pdw),
      .enable       (enable),
      .restart      (restart),
      .preset_go    (preset_go),
      .preset_code  (preset_code),
      .code         (code),
      .state        (state),
      .fail         (fail),
      .trk          (trk),
      .act_late     (act_late),
      .act_early    (act_early),
      .fresh        (fresh)
  );

  lock_det u_lock (
      .clk      (ck4),
      .rst_n    (rst_s_n),
      .code     (code),
      .trk      (trk),
      .act_late (act_late),
      .act_early(act_early),
      .fresh    (fresh),
      .restart  (restart),
      .lol_clr  (lol_clr),
      .lock     (lock),
      .lol      (lol)
  );

  slave_update #(
      .GUARD(GUARD)
  ) u_upd (
      .clk       (ck4),
      .por_n     (por_s_n),
      .code      (code),
      .trk       (trk),
      .lock      (lock),
      .upd_ack   (upd_ack),
      .upd_req   (upd_req),
      .scode     (scode),
      .lane_ready(lane_ready)
  );
endmodule
