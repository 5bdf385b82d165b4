// ----------------------------------------------------------------------------------------------------
// slave_update.sv  Slave code taken in controller-granted update windows
// ----------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module slave_update #(
    parameter int GUARD = 2
) (
    input  logic       clk,         // ck4
    input  logic       por_n,       // power-on reset only
    input  logic [8:0] code,
    input  logic       trk,
    input  logic       lock,
    input  logic       upd_ack,     // controller clock domain
    output logic       upd_req,
    output logic [8:0] scode,
    output logic       lane_ready
);
  localparam logic [8:0] POWER_ON_CODE = {3'd7, 6'd32};
  localparam int GW = $clog2(GUARD + 1);
  localparam logic [GW-1:0] GUARD_LAST = GW'(GUARD - 1);

  // A logic reset leaves scode and the handshake alone: a lane keeps its delay through it, and a window
  // under way still ends GUARD edges after its grant. The logic reset reaches here through trk and lock.
  logic          ack_s;
  logic          held;
  logic [GW-1:0] count;

  sync2 u_sync (
      .clk  (clk),
      .rst_n(por_n),
      .d    (upd_ack),
      .q    (ack_s)
  );

  // Four-phase handshake. The request rises only while tracking with the grant low, and it falls GUARD
  // edges after the edge that loads scode: the slave register takes scode one edge after the load and
  // its starved nodes settle over the rest, so a strobe may reach the lane once the request is low.
  // Tracking that ends before the grant is seen withdraws the request, and a grant seen outside
  // tracking gives a window with no load.
  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      upd_req <= 1'b0;
      held    <= 1'b0;
      count   <= '0;
      scode   <= POWER_ON_CODE;
    end else if (!upd_req) begin
      if (!ack_s && trk && code != scode) upd_req <= 1'b1;
    end else if (!held) begin
      if (ack_s) begin
        if (trk) scode <= code;
        held  <= 1'b1;
        count <= '0;
      end else if (!trk) begin
        upd_req <= 1'b0;
      end
    end else if (count == GUARD_LAST) begin
      upd_req <= 1'b0;
      held    <= 1'b0;
    end else begin
      count <= count + 1'b1;
    end
  end

  // ---- lane ready
  // The lane is fresh once, in this lock, a window has loaded scode or scode has equalled code with no
  // request pending. Ready rises when it is fresh, near and no request is pending, and then holds while the
  // master stays within the two units that lock allows of scode, so the dither's own requests do not drop
  // it. Waiting for scode to equal code on an edge with no request pending alone never ends where the
  // dither and the handshake run in step, and waiting for a load alone never ends where the code stands.
  function automatic logic [8:0] units(input logic [8:0] c);
    return ({6'd0, c[8:6]} << 5) + ({6'd0, c[8:6]} << 4) + {3'd0, c[5:0]};
  endfunction

  logic [8:0] n_master, n_slave;
  logic       near, ready_q, fresh, load;

  assign n_master = units(code);
  assign n_slave  = units(scode);
  assign near     = (n_master <= n_slave + 9'd2) && (n_slave <= n_master + 9'd2);

  assign load = upd_req && !held && ack_s && trk;

  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) fresh <= 1'b0;
    else if (!lock) fresh <= 1'b0;
    else if (load || (!upd_req && scode == code)) fresh <= 1'b1;
  end

  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) ready_q <= 1'b0;
    else if (!lock || !near) ready_q <= 1'b0;
    else if (!ready_q) ready_q <= !upd_req && fresh;
  end

  assign lane_ready = lock && near && ready_q;
endmodule
