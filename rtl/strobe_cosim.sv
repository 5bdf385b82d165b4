// ----------------------------------------------------------------------------------------------------
// strobe_cosim.sv  d_cosim wrapper with one input and one output vector
// ----------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

// vlnggen reorders separate ports, so the wrapper has one vector each way. d_cosim lists a vector
// most significant bit first.
//   din  = {por_n, upd_ack, wdata[7:0], waddr[2:0], wreq, pdw[3:0], rst_n, ck4}
//   dout = {lane_ready, upd_req, scode[8:0], state[2:0], wack, fail, lol, lock, code[8:0]}
module strobe_cosim (
    input  logic [19:0] din,
    output logic [26:0] dout
);
  /* verilator lint_off PINCONNECTEMPTY */
  strobe_ctrl u_ctrl (
      .ck4        (din[0]),
      .por_n      (din[19]),
      .rst_n      (din[1]),
      .pdw        (din[5:2]),
      .wreq       (din[6]),
      .waddr      (din[9:7]),
      .wdata      (din[17:10]),
      .wack       (dout[12]),
      .raddr      (din[9:7]),
      .rdata      (),
      .code       (dout[8:0]),
      .scode      (dout[24:16]),
      .upd_req    (dout[25]),
      .upd_ack    (din[18]),
      .lock       (dout[9]),
      .lol        (dout[10]),
      .fail       (dout[11]),
      .lane_ready (dout[26]),
      .state      (dout[15:13])
  );
  /* verilator lint_on PINCONNECTEMPTY */
endmodule
