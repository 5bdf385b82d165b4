`timescale 1ps / 1fs
// strobe_tb: closed-loop smoke test of the DLL logic through its d_cosim wrapper (Icarus).
//
// Behavioural line: four-cell delay D(N) = 4*(A + B/N), A = 59.5 ps, B = 113.1 ns*unit, so a
// 400 MHz input locks near N = 200 (D = 2.5 ns) and 200 MHz near N = 95 (D = 5 ns).
// Behavioural detector with the pipeline of the transistor one: an edge launched at input
// edge j runs under the line register's code at that time; its decision (late when
// (D mod T) lies in (offset, W)) is retimed at input edge j+2, shifted in at j+3 and moves
// through a 4-bit shift register at the input rate; a hold register on ck4 presents the four
// as pdw. ck4 = input / 4 from a divider whose output follows the input edge by D_DIV. The
// line takes the logic's code through its own register on ck4. pd_extra adds input cycles
// to the detector's latency.
// Cases: reset (no unknown output; release at 8 phases of ck4); search from reset at 400 and
// 200 MHz, with a late window of 0.5T and 0.3T (R3) and with one more input cycle of detector
// latency (must end at one period, lock, dither two codes); preset_go 12 units below and
// above lock at 400 MHz (no search); 100 MHz: the search sets fail; clamp fail at 48 and at
// 399; restart and relock between 400 and 200 MHz in both directions and both orders of
// switch and restart (R8); loss of lock on a frequency step; unused state encodings (R9);
// one period at N = 48.5 (no false fail, no lock at a clamp, R6); one-period sweep over 21
// inputs 200..400 MHz at both windows; register writes from a fast and a slow writer (R10).
// Each case prints PASS or FAIL; the run ends with $fatal (non-zero exit) on any failure.
// Run: make -C rtl smoke (iverilog -g2012, then vvp).
module strobe_tb;
  localparam real A_PS = 59.5;
  localparam real B_PS = 113100.0;
  localparam real D_DIV = 150.0;  // divider: input edge to ck4 edge, ps

  real t_ps     = 2500.0;  // input period
  real win_frac = 0.5;     // late window W / T
  real off_ps   = 5.0;     // detector offset
  int  pd_extra = 0;
  real wclk_ps  = 2500.0;  // writer's clock period

  // ---- clocks
  logic clk_r = 1'b0, ck4 = 1'b0, wclk = 1'b0;
  always #(t_ps / 2.0) clk_r = ~clk_r;
  always #(wclk_ps / 2.0) wclk = ~wclk;
  logic div_ph = 1'b0;
  always @(posedge clk_r) begin
    div_ph <= ~div_ph;
    if (div_ph) ck4 <= #(D_DIV) ~ck4;
  end

  // ---- DUT through the wrapper
  logic       rst_n = 1'b0;
  logic [3:0] pdw = 4'b0;
  logic       wreq = 1'b0;
  logic [2:0] waddr = 3'd0;
  logic [7:0] wdata = 8'd0;
  logic [17:0] din;
  logic [15:0] dout;
  assign din = {wdata, waddr, wreq, pdw, rst_n, ck4};
  strobe_cosim dut (
      .din (din),
      .dout(dout)
  );

  wire [8:0] code  = dout[8:0];
  wire       lock  = dout[9];
  wire       lol   = dout[10];
  wire       fail  = dout[11];
  wire       wack  = dout[12];
  wire [2:0] state = dout[15:13];
  localparam logic [2:0] S_SEARCH = 3'd0, S_SLEW = 3'd1, S_TRACK = 3'd2, S_IDLE = 3'd3,
                         S_PARK = 3'd4, S_FAIL = 3'd5;

  function automatic int n_of(input logic [8:0] c);
    return 48 * c[8:6] + c[5:0];
  endfunction
  function automatic real d_line(input int n);
    return 4.0 * (A_PS + B_PS / n);
  endfunction
  function automatic logic pd_late(input real d);
    real x;
    x = d - t_ps * $floor(d / t_ps);
    return (x > off_ps) && (x < win_frac * t_ps);
  endfunction
  // N at which the line is one period plus the detector offset
  function automatic real n_star();
    return B_PS / ((t_ps + off_ps) / 4.0 - A_PS);
  endfunction

  // ---- line code register, detector pipeline, hold register
  int n_line = 368;
  logic [15:0] hist = '0;  // hist[i] = decision for the edge launched i input edges ago
  always @(posedge clk_r) hist <= {hist[14:0], pd_late(d_line(n_line))};
  always @(posedge ck4) begin
    n_line <= n_of(code);
    pdw    <= {hist[6+pd_extra], hist[5+pd_extra], hist[4+pd_extra], hist[3+pd_extra]};
  end

  // ---- cycle count and monitors
  int cyc = 0;
  always @(posedge ck4) cyc <= cyc + 1;

  int errors = 0, cases = 0, case_err = 0;
  task automatic check(input logic ok, input string what);
    if (!ok) begin
      $display("    check failed at cycle %0d: %s", cyc, what);
      case_err++;
    end
  endtask
  task automatic begin_case(input string name);
    case_err = 0;
    $display("CASE %s", name);
  endtask
  task automatic end_case(input string name);
    cases++;
    if (case_err == 0) $display("PASS %s", name);
    else begin
      $display("FAIL %s (%0d checks)", name, case_err);
      errors++;
    end
  endtask

  task automatic cycles(input int k);
    repeat (k) @(posedge ck4);
  endtask

  // ---- writer: two-phase handshake from its own clock, wack through two flops there
  logic wack_m = 1'b0, wack_s = 1'b0;
  always @(posedge wclk) begin
    wack_m <= wack;
    wack_s <= wack_m;
  end
  task automatic wr(input logic [2:0] a, input logic [7:0] d);
    @(posedge wclk);
    waddr = a;
    wdata = d;
    @(posedge wclk);
    wreq = ~wreq;
    @(posedge wclk);
    while (wack_s != wreq) @(posedge wclk);
  endtask

  task automatic do_reset();
    rst_n = 1'b0;
    wreq  = 1'b0;
    cycles(4);
    @(posedge ck4);
    #(t_ps);  // release away from a ck4 edge
    rst_n = 1'b1;
  endtask

  // Run until lock; returns the cycles taken or -1.
  int stop_n;
  task automatic run_to_lock(input int max_cyc, output int took);
    int c0;
    logic prev_search;
    c0 = cyc;
    took = -1;
    stop_n = -1;
    prev_search = (state == S_SEARCH);
    while (cyc - c0 < max_cyc) begin
      @(posedge ck4);
      #1;
      if (prev_search && state == S_SLEW && stop_n < 0) stop_n = n_of(code) - 1;
      prev_search = (state == S_SEARCH);
      if (lock) begin
        took = cyc - c0;
        break;
      end
    end
  endtask

  // After lock: span of N, lock held, lol unchanged, over k cycles.
  task automatic check_dither(input int k, input logic lol0);
    int lo, hi, n;
    lo = 999;
    hi = -1;
    repeat (k) begin
      @(posedge ck4);
      #1;
      n = n_of(code);
      if (n < lo) lo = n;
      if (n > hi) hi = n;
      check(lock === 1'b1, "lock held after lock");
      check(lol === lol0, "lol unchanged while locked");
    end
    $display("    dither over %0d cycles: N %0d..%0d", k, lo, hi);
    check(hi - lo <= 1, "dither spans at most two codes");
  endtask

  task automatic expect_one_period(input real ns);
    int n;
    n = n_of(code);
    $display("    locked N = %0d, one period at N* = %0.1f (D = %0.0f ps, T = %0.0f ps)", n, ns,
             d_line(n), t_ps);
    check((n >= ns - 2.0) && (n <= ns + 2.0), "locked within 2 units of one period");
  endtask

  // ------------------------------------------------------------------ cases
  task automatic case_reset();
    int first, c0, n0;
    begin_case("reset");
    t_ps = 2500.0;
    rst_n = 1'b0;
    cycles(6);
    #1;
    check(!$isunknown(dout), "no unknown output during reset");
    check(n_of(code) == 368 && state == S_SEARCH && !lock && !lol && !fail && !wack,
          "reset values: N 368, search, flags 0");
    // Release at eight phases of ck4: the first code change must come on the same edge.
    for (int ph = 0; ph < 8; ph++) begin
      rst_n = 1'b0;
      cycles(3);
      @(posedge ck4);
      #((ph + 0.5) * 4.0 * t_ps / 8.0);
      rst_n = 1'b1;
      c0 = cyc;
      n0 = n_of(code);
      first = -1;
      repeat (12) begin
        @(posedge ck4);
        #1;
        check(!$isunknown(dout), "no unknown output after release");
        if (first < 0 && n_of(code) != n0) first = cyc - c0;
      end
      $display("    release at phase %0d/8 of ck4: first code change on edge %0d, state %0d", ph,
               first, state);
      check(first == 6, "first ladder step on the 6th edge after release");
      check(state == S_SEARCH, "searching after release");
    end
    end_case("reset");
  endtask

  task automatic case_search(input string name, input real tp, input real wf, input int pdx);
    int took;
    real ns;
    begin_case(name);
    t_ps = tp;
    win_frac = wf;
    pd_extra = pdx;
    do_reset();
    run_to_lock(1000, took);
    ns = n_star();
    $display("    %0.0f MHz, W = %0.2f T: search stopped at N = %0d, lock after %0d ck4 cycles (%0.3f us)",
             1.0e6 / tp, wf, stop_n, took, took * 4.0 * tp * 1.0e-6);
    check(took > 0, "lock");
    check(!fail, "no fail");
    if (took > 0) begin
      expect_one_period(ns);
      check_dither(64, 1'b0);
    end
    pd_extra = 0;
    win_frac = 0.5;
    end_case(name);
  endtask

  task automatic case_preset(input string name, input int n_pre);
    int c_pre, took;
    logic [8:0] pc;
    logic seen_search;
    begin_case(name);
    t_ps = 2500.0;
    pc = {3'(n_pre / 48), 6'(n_pre % 48)};
    do_reset();
    wr(3'd4, {2'b0, pc[5:0]});
    wr(3'd5, {5'b0, pc[8:6]});
    fork
      wr(3'd0, 8'h05);  // enable, preset_go
      begin
        c_pre = -1;
        while (c_pre < 0) begin
          @(posedge ck4);
          if (dut.u_ctrl.preset_go) c_pre = cyc;
        end
      end
    join
    @(posedge ck4);
    #1;
    $display("    preset N = %0d taken at cycle %0d; code now N = %0d, state %0d", n_pre, c_pre,
             n_of(code), state);
    check(code == pc && state == S_SLEW, "preset loaded, tracking at once");
    seen_search = 1'b0;
    fork
      run_to_lock(400, took);
      while (!lock) begin
        @(posedge ck4);
        #1;
        if (state == S_SEARCH) seen_search = 1'b1;
      end
    join
    $display("    lock %0d ck4 cycles (%0.3f us) after the preset", took, took * 4.0 * t_ps * 1.0e-6);
    check(took > 0, "lock");
    check(!seen_search, "no search after preset_go");
    if (took > 0) begin
      expect_one_period(n_star());
      check_dither(64, 1'b0);
    end
    end_case(name);
  endtask

  task automatic case_fail100();
    int c0, fail_at;
    logic locked_once;
    begin_case("fail_100MHz");
    t_ps = 10000.0;
    do_reset();
    c0 = cyc;
    fail_at = -1;
    locked_once = 1'b0;
    repeat (120) begin
      @(posedge ck4);
      #1;
      if (lock) locked_once = 1'b1;
      if (fail && fail_at < 0) fail_at = cyc - c0;
    end
    $display("    fail after %0d ck4 cycles; N = %0d, state %0d", fail_at, n_of(code), state);
    check(fail_at > 0, "fail set by the search");
    check(!locked_once, "lock never set");
    check(n_of(code) == 368 && state == S_FAIL, "code parked at (7,32), state fail");
    // restart clears fail
    wr(3'd0, 8'h03);
    cycles(2);
    #1;
    check(!fail && state == S_PARK && lol && n_of(code) == 368, "restart: park, fail cleared, lol");
    wr(3'd0, 8'h01);
    cycles(2);
    #1;
    check(state == S_SEARCH, "search after restart cleared");
    end_case("fail_100MHz");
  endtask

  task automatic case_clamp(input string name, input int n_pre);
    int c0, fail_at, lo, hi, n;
    logic [8:0] pc;
    logic locked_once;
    begin_case(name);
    t_ps = 10000.0;
    pc = {3'(n_pre / 48), 6'(n_pre % 48)};
    do_reset();
    wr(3'd4, {2'b0, pc[5:0]});
    wr(3'd5, {5'b0, pc[8:6]});
    wr(3'd0, 8'h05);
    c0 = cyc;
    fail_at = -1;
    locked_once = 1'b0;
    lo = 999;
    hi = -1;
    repeat (500) begin
      @(posedge ck4);
      #1;
      if (lock) locked_once = 1'b1;
      if (fail && fail_at < 0) fail_at = cyc - c0;
      if (!fail) begin
        n = n_of(code);
        if (n < lo) lo = n;
        if (n > hi) hi = n;
      end
    end
    $display("    from N = %0d: code reached %0d..%0d, fail %0d cycles after the preset", n_pre, lo,
             hi, fail_at);
    check(fail_at > 0, "fail at the clamp");
    check(!locked_once, "lock never set");
    check(n_of(code) == 368 && state == S_FAIL, "code parked at (7,32)");
    end_case(name);
  endtask

  task automatic case_relock(input string name, input real t_from, input real t_to,
                             input logic restart_first);
    int took;
    begin_case(name);
    t_ps = t_from;
    do_reset();
    run_to_lock(1000, took);
    check(took > 0, "first lock");
    if (!restart_first) begin
      t_ps = t_to;
      cycles(10);
    end
    wr(3'd0, 8'h03);
    cycles(2);
    #1;
    check(state == S_PARK && !lock && lol && n_of(code) == 368, "restart: park at 368, lock 0, lol 1");
    if (restart_first) begin
      t_ps = t_to;
    end
    cycles(10);
    #1;
    check(state == S_PARK && lol, "parked while restart is set");
    wr(3'd0, 8'h01);
    run_to_lock(1000, took);
    $display("    %0.0f -> %0.0f MHz (%s first): relock %0d ck4 cycles after restart cleared",
             1.0e6 / t_from, 1.0e6 / t_to, restart_first ? "restart" : "switch", took);
    check(took > 0, "relock");
    check(lol, "lol still set after relock");
    if (took > 0) begin
      expect_one_period(n_star());
      check_dither(32, 1'b1);
    end
    wr(3'd1, 8'h02);  // clear lol
    cycles(1);
    #1;
    check(!lol && lock, "lol cleared by writing 1, lock kept");
    end_case(name);
  endtask

  task automatic case_drift();
    int took, c0, lost_at;
    begin_case("loss_of_lock_drift");
    t_ps = 2500.0;
    do_reset();
    run_to_lock(1000, took);
    check(took > 0 && !lol, "first lock, lol 0");
    cycles(20);
    t_ps = 2600.0;  // 400 -> 385 MHz: one period moves about 8.5 units down
    c0 = cyc;
    lost_at = -1;
    repeat (200) begin
      @(posedge ck4);
      #1;
      if (lol && lost_at < 0) lost_at = cyc - c0;
    end
    $display("    lol %0d cycles after the step; lock %0d, N = %0d (N* = %0.1f)", lost_at, lock,
             n_of(code), n_star());
    check(lost_at > 0, "loss of lock flagged");
    run_to_lock(200, took);
    check(took >= 0, "lock regained");
    if (took >= 0) expect_one_period(n_star());
    end_case("loss_of_lock_drift");
  endtask

  task automatic case_sweep(input real wf);
    int took, misses, n;
    real ns;
    string name;
    name = $sformatf("one_period_sweep_W%0.1fT", wf);
    begin_case(name);
    misses = 0;
    win_frac = wf;
    for (int k = 0; k <= 20; k++) begin
      t_ps = 1.0e6 / (200.0 + 10.0 * k);
      do_reset();
      run_to_lock(1000, took);
      ns = n_star();
      n = n_of(code);
      if (took < 0 || n < ns - 2.0 || n > ns + 2.0) begin
        misses++;
        $display("    miss at %0.0f MHz: lock %0d, N = %0d, N* = %0.1f", 1.0e6 / t_ps, took, n, ns);
      end
    end
    $display("    21 inputs 200..400 MHz: %0d miss one period", misses);
    check(misses == 0, "every input locks at one period");
    win_frac = 0.5;
    end_case(name);
  endtask

  task automatic case_writes(input string name, input real wp);
    begin_case(name);
    t_ps = 2500.0;
    wclk_ps = wp;
    do_reset();
    wr(3'd4, 8'h2a);
    #1;
    check(dut.u_ctrl.rdata == 8'h2a, "preset fine written");
    wr(3'd5, 8'h03);
    #1;
    check(dut.u_ctrl.rdata == 8'h03, "preset coarse written");
    wr(3'd0, 8'h00);
    cycles(1);
    #1;
    check(dut.u_ctrl.rdata == 8'h00 && state == S_IDLE, "enable cleared: idle");
    wr(3'd0, 8'h04);  // preset_go with enable 0: manual code
    cycles(1);
    #1;
    check(n_of(code) == 3 * 48 + 42 && state == S_IDLE, "manual code (3,42) held in idle");
    wr(3'd0, 8'h01);
    cycles(1);
    #1;
    check(state == S_SEARCH, "enable set: search");
    $display("    writer clock %0.0f ps, ck4 %0.0f ps: writes taken", wp, 4.0 * t_ps);
    wclk_ps = 2500.0;
    end_case(name);
  endtask

  // An unused state encoding (6, 7) must go to search from the first code (R9).
  task automatic case_unused_state();
    int took;
    begin_case("unused_state_to_search");
    t_ps = 2500.0;
    do_reset();
    run_to_lock(1000, took);
    check(took > 0, "lock before the upset");
    for (int s = 6; s <= 7; s++) begin
      @(posedge ck4);
      #(t_ps);
      if (s == 6) force dut.u_ctrl.u_fsm.st = 3'd6;
      else force dut.u_ctrl.u_fsm.st = 3'd7;
      #(t_ps);
      release dut.u_ctrl.u_fsm.st;
      @(posedge ck4);
      #1;
      $display("    state forced to %0d: next state %0d, N = %0d, lock %0d", s, state, n_of(code), lock);
      check(state == S_SEARCH && n_of(code) == 368, "unused state goes to search at N = 368");
      run_to_lock(1000, took);
      check(took > 0, "lock again after the search");
    end
    end_case("unused_state_to_search");
  endtask

  // One period at N = 48.5: the dither touches the 48 clamp; a single early word there must
  // not set fail, and lock must not be set at a clamp (R6).
  task automatic case_range_edge();
    int c0;
    logic failed, locked_once;
    logic [8:0] pc;
    begin_case("range_edge_no_false_fail");
    t_ps = 4.0 * (A_PS + B_PS / 48.5) - off_ps;  // about 104.5 MHz
    pc = {3'd1, 6'd8};  // N = 56
    do_reset();
    wr(3'd4, {2'b0, pc[5:0]});
    wr(3'd5, {5'b0, pc[8:6]});
    wr(3'd0, 8'h05);
    failed = 1'b0;
    locked_once = 1'b0;
    c0 = cyc;
    repeat (300) begin
      @(posedge ck4);
      #1;
      if (fail) failed = 1'b1;
      if (lock) locked_once = 1'b1;
    end
    $display("    %0.1f MHz, N* = %0.1f: after 300 cycles N = %0d, fail %0d, lock ever %0d",
             1.0e6 / t_ps, n_star(), n_of(code), failed, locked_once);
    check(!failed, "no fail while the dither touches 48");
    check(!locked_once, "no lock at a clamp");
    check(n_of(code) <= 49, "code at 48/49");
    end_case("range_edge_no_false_fail");
  endtask

  // ------------------------------------------------------------------ run
  initial begin
    $timeformat(-9, 1, " ns", 10);
    case_reset();
    case_search("search_400MHz", 2500.0, 0.5, 0);
    case_search("search_200MHz", 5000.0, 0.5, 0);
    case_search("search_400MHz_window_0.3T", 2500.0, 0.3, 0);
    case_search("search_200MHz_window_0.3T", 5000.0, 0.3, 0);
    case_search("search_400MHz_detector_plus_1", 2500.0, 0.5, 1);
    case_preset("preset_go_400MHz_12_below", 188);
    case_preset("preset_go_400MHz_12_above", 212);
    case_fail100();
    case_clamp("clamp_48_fail_100MHz", 60);
    case_clamp("clamp_399_fail_100MHz", 300);
    case_relock("relock_400_to_200_restart_first", 2500.0, 5000.0, 1'b1);
    case_relock("relock_400_to_200_switch_first", 2500.0, 5000.0, 1'b0);
    case_relock("relock_200_to_400_restart_first", 5000.0, 2500.0, 1'b1);
    case_relock("relock_200_to_400_switch_first", 5000.0, 2500.0, 1'b0);
    case_drift();
    case_unused_state();
    case_range_edge();
    case_sweep(0.5);
    case_sweep(0.3);
    case_writes("writes_fast_writer", 1300.0);
    case_writes("writes_slow_writer", 37000.0);
    $display("SUMMARY %0d cases, %0d failed", cases, errors);
    if (errors != 0) $fatal(1, "strobe_tb: %0d case(s) failed", errors);
    $finish;
  end

  initial begin
    #(2_000_000_000);  // 2 ms
    $fatal(1, "strobe_tb: timeout");
  end
endmodule
