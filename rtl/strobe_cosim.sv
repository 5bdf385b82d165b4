`timescale 1ns / 1ps
// strobe_cosim: d_cosim wrapper of strobe_ctrl, one input and one output vector (vlnggen
// reorders separate ports).
//   din[0] ck4, din[1] rst_n, din[5:2] pdw[3:0] (1 = late), din[6] wreq (every toggle one
//   write), din[9:7] waddr, din[17:10] wdata
//   dout[8:0] code (c0..c8), dout[9] lock, dout[10] lol, dout[11] fail, dout[12] wack,
//   dout[15:13] state: 0 search, 1 slew, 2 track, 3 idle, 4 park, 5 fail
// d_cosim takes a vector most significant bit first: the instance lists
//   [din17 din16 ... din1 din0] [dout15 dout14 ... dout1 dout0].
// Reads are not brought out (raddr follows waddr; rdata unused).
module strobe_cosim (
    input  logic [17:0] din,
    output logic [15:0] dout
);
  /* verilator lint_off PINCONNECTEMPTY */
  strobe_ctrl u_ctrl (
      .ck4  (din[0]),
      .rst_n(din[1]),
      .pdw  (din[5:2]),
      .wreq (din[6]),
      .waddr(din[9:7]),
      .wdata(din[17:10]),
      .wack (dout[12]),
      .raddr(din[9:7]),
      .rdata(),
      .code (dout[8:0]),
      .lock (dout[9]),
      .lol  (dout[10]),
      .fail (dout[11]),
      .state(dout[15:13])
  );
  /* verilator lint_on PINCONNECTEMPTY */
endmodule
