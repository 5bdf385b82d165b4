// ----------------------------------------------------------------------------------------------------
// regs.sv  Register block with two-phase write handshake
// ----------------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module regs (
    input  logic       clk,            // ck4
    input  logic       rst_n,
    input  logic       wreq,           // toggles once a write
    input  logic [2:0] waddr,          // held until acknowledged
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0] wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic       wack,
    input  logic [2:0] raddr,
    output logic [7:0] rdata,
    input  logic [8:0] code,
    input  logic       lock,
    input  logic       lol,
    input  logic       fail,
    input  logic       lane_ready,
    input  logic [2:0] state,
    output logic       enable,         // in force from the edge that writes it
    output logic       restart,        // in force from the edge that writes it
    output logic       preset_go,      // one-cycle pulse
    output logic       lol_clr,        // one-cycle pulse
    output logic [8:0] preset_code
);
  localparam logic [2:0] CONTROL = 3'd0, STATUS = 3'd1, CODE_FINE = 3'd2, CODE_COARSE = 3'd3,
                         PRESET_FINE = 3'd4, PRESET_COARSE = 3'd5;

  logic       wreq_s;
  logic       take;
  logic [1:0] warm;
  logic       live;
  logic       enable_q, restart_q;
  logic [5:0] pf;
  logic [2:0] pc;

  sync2 u_sync (
      .clk  (clk),
      .rst_n(rst_n),
      .d    (wreq),
      .q    (wreq_s)
  );

  // After reset the synchroniser holds 0 for two edges, then wack is loaded from the request
  // without a write, so a request left at 1 before a reset of the logic alone is not taken
  // again. A write may start four ck4 cycles after rst_n rises; an earlier toggle is
  // acknowledged and not written.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      warm <= 2'b00;
      live <= 1'b0;
    end else begin
      warm <= {warm[0], 1'b1};
      if (warm[1]) live <= 1'b1;
    end
  end

  assign take          = live && (wreq_s ^ wack);
  assign preset_go     = take && (waddr == CONTROL) && wdata[2];
  assign lol_clr       = take && (waddr == STATUS) && wdata[1];

  // A control write acts on the edge that takes it, so status read after the acknowledge
  // already shows its effect (lock 0 and lol 1 after a restart), and a preset_go follows the
  // enable bit written with it.
  assign enable  = (take && waddr == CONTROL) ? wdata[0] : enable_q;
  assign restart = (take && waddr == CONTROL) ? wdata[1] : restart_q;

  // ---- writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wack      <= 1'b0;
      enable_q  <= 1'b1;
      restart_q <= 1'b0;
      pf      <= 6'd32;
      pc      <= 3'd7;
    end else if (!live) begin
      wack <= wreq_s;
    end else if (take) begin
      wack <= wreq_s;
      case (waddr)
        CONTROL: begin
          enable_q  <= wdata[0];
          restart_q <= wdata[1];
        end
        PRESET_FINE:   pf <= wdata[5:0];
        PRESET_COARSE: pc <= wdata[2:0];
        default: ;
      endcase
    end
  end

  // ---- preset clipped to 48..399
  always_comb begin
    if (pc != 3'd0)      preset_code = {pc, pf};
    else if (pf < 6'd48) preset_code = {3'd1, 6'd0};
    else                 preset_code = {3'd1, pf - 6'd48};
  end

  // ---- reads
  always_comb begin
    case (raddr)
      CONTROL:       rdata = {6'd0, restart_q, enable_q};
      STATUS:        rdata = {1'b0, lane_ready, state, fail, lol, lock};
      CODE_FINE:     rdata = {2'd0, code[5:0]};
      CODE_COARSE:   rdata = {5'd0, code[8:6]};
      PRESET_FINE:   rdata = {2'd0, pf};
      PRESET_COARSE: rdata = {5'd0, pc};
      default:       rdata = 8'd0;
    endcase
  end
endmodule
