`timescale 1ns / 1ps
// reset_sync: reset asserted asynchronously, released on the second ck4 edge after rst_n rises
// (two flops), so every flop of the logic leaves reset on one clock edge and no recovery
// window is met by the state machine (R9).
module reset_sync (
    input  logic clk,     // ck4
    input  logic arst_n,  // pin reset, active low, asynchronous
    output logic rst_n    // to the logic: asserted at once, released synchronously
);
  logic meta;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      meta  <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      meta  <= 1'b1;
      rst_n <= meta;
    end
  end
endmodule
