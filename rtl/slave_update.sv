// ----------------------------------------------------------------------------------------------------
// slave_update.sv  Slave code taken in controller-granted update windows
// ----------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module slave_update #(
    parameter int GUARD = 2
) (
    input  logic       clk,        // ck4
    input  logic       rst_n,
    input  logic [8:0] code,
    input  logic       upd_ack,    // controller clock domain
    output logic       upd_req,
    output logic [8:0] scode
);
  localparam logic [8:0] RESET_CODE = {3'd7, 6'd32};
  localparam int GW = $clog2(GUARD + 1);
  localparam logic [GW-1:0] GUARD_LAST = GW'(GUARD - 1);

  // Four-phase handshake. The request rises only while the grant is low, and it falls GUARD edges
  // after the edge that loads scode: the slave register takes scode one edge after the load and its
  // starved nodes settle over the rest, so a strobe may reach the lane once the request is low.
  logic          ack_s;
  logic          held;
  logic [GW-1:0] count;

  sync2 u_sync (
      .clk  (clk),
      .rst_n(rst_n),
      .d    (upd_ack),
      .q    (ack_s)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      upd_req <= 1'b0;
      held    <= 1'b0;
      count   <= '0;
      scode   <= RESET_CODE;
    end else if (!upd_req) begin
      if (!ack_s && code != scode) upd_req <= 1'b1;
    end else if (!held) begin
      if (ack_s) begin
        scode <= code;
        held  <= 1'b1;
        count <= '0;
      end
    end else if (count == GUARD_LAST) begin
      upd_req <= 1'b0;
      held    <= 1'b0;
    end else begin
      count <= count + 1'b1;
    end
  end
endmodule
