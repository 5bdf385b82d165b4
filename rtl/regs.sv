`timescale 1ns / 1ps
// regs: register block, 3-bit address, 8-bit data, written by a two-phase handshake (R10).
//
// Write: the writer holds waddr and wdata, toggles wreq, and waits until wack equals wreq.
// wreq passes a two-flop synchroniser on ck4; when it differs from wack the write is taken
// and wack toggles. From a wreq toggle to the register: at most 3 ck4 edges (the first edge
// after the toggle, then two synchroniser edges). waddr and wdata are sampled only while the
// writer holds them, so they need no synchroniser.
//
//   addr  name           write                                  read
//   0     control        bit0 enable, bit1 restart (level),     enable, restart, 0
//                        bit2 preset_go (self-clearing)
//   1     status         bit1 = 1 clears lol                    {2'b0, state, fail, lol, lock}
//   2     code fine      -                                      {2'b0, code[5:0]}
//   3     code coarse    -                                      {5'b0, code[8:6]}
//   4     preset fine    bits[5:0]                              {2'b0, preset fine}
//   5     preset coarse  bits[2:0]                              {5'b0, preset coarse}
//   6, 7  -              ignored                                0
// After reset: enable = 1 (the search starts by itself when reset is released), restart = 0,
// preset = (7,32), N = 368.
// The preset is clipped to 48..399 where it is used: coarse 0 becomes (1, fine - 48), or (1,0)
// for fine < 48; every other coarse/fine pair is already inside 48..399. Reads return the
// stored bits.
module regs (
    input  logic       clk,          // ck4
    input  logic       rst_n,        // synchronised reset, active low
    input  logic       wreq,         // two-phase request, asynchronous
    input  logic [2:0] waddr,        // held by the writer until acknowledged
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0] wdata,        // bits 7:6 are not used by any register
    /* verilator lint_on UNUSEDSIGNAL */
    output logic       wack,
    input  logic [2:0] raddr,
    output logic [7:0] rdata,        // plain mux, no handshake
    input  logic [8:0] code,
    input  logic       lock,
    input  logic       lol,
    input  logic       fail,
    input  logic [2:0] state,
    output logic       enable,
    output logic       restart,
    output logic       preset_go,    // one-cycle pulse, on the edge the write is taken
    output logic       lol_clr,      // one-cycle pulse
    output logic [8:0] preset_code   // {coarse, fine}, clipped
);
  logic       wreq_s;
  logic       take;
  logic [5:0] pf;
  logic [2:0] pc;
  logic [5:0] code_f;
  logic [2:0] code_c;

  sync2 u_sync (
      .clk  (clk),
      .rst_n(rst_n),
      .d    (wreq),
      .q    (wreq_s)
  );

  assign take      = wreq_s ^ wack;
  assign preset_go = take && (waddr == 3'd0) && wdata[2];
  assign lol_clr   = take && (waddr == 3'd1) && wdata[1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wack    <= 1'b0;
      enable  <= 1'b1;  // after reset the search starts by itself
      restart <= 1'b0;
      pf      <= 6'd32;
      pc      <= 3'd7;
    end else if (take) begin
      wack <= wreq_s;
      case (waddr)
        3'd0: begin
          enable  <= wdata[0];
          restart <= wdata[1];
        end
        3'd4:    pf <= wdata[5:0];
        3'd5:    pc <= wdata[2:0];
        default: ;
      endcase
    end
  end

  always_comb begin
    if (pc != 3'd0)      preset_code = {pc, pf};
    else if (pf < 6'd48) preset_code = {3'd1, 6'd0};
    else                 preset_code = {3'd1, pf - 6'd48};
  end

  assign code_f = code[5:0];
  assign code_c = code[8:6];

  always_comb begin
    case (raddr)
      3'd0:    rdata = {6'd0, restart, enable};
      3'd1:    rdata = {2'd0, state, fail, lol, lock};
      3'd2:    rdata = {2'd0, code_f};
      3'd3:    rdata = {5'd0, code_c};
      3'd4:    rdata = {2'd0, pf};
      3'd5:    rdata = {5'd0, pc};
      default: rdata = 8'd0;
    endcase
  end
endmodule
