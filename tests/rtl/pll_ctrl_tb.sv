`timescale 1ns / 1ps

module pll_ctrl_tb;

  localparam real PERIOD = 4.0;
  localparam int SYNC = 2;
  localparam int PRECHARGE = 32;
  localparam int LOCK_IND = 4;
  localparam int ACQUIRE_WAIT = 16;
  localparam int SETTLE = 16;
  localparam int WINDOW = 16;

  // band, restart, pre, en_strong, en_weak, lock, hold
  localparam logic [11:0] RESET_OUT = {6'd32, 6'b110000};
  localparam logic [11:0] OVERRIDE_RESET_OUT = {6'd45, 6'b100000};
  localparam logic [5:0] ACQUIRE_OUT = 6'b001000;
  localparam logic [5:0] HOLD_OUT = 6'b000101;
  localparam logic [5:0] LOCK_OUT = 6'b000111;

  logic       ref_clk = 1'b0;
  logic       ref_late;
  logic       rst_n = 1'b1;
  logic       lock_ind = 1'b0;
  logic       band_override = 1'b0;
  logic [5:0] band_value = 6'd0;
  logic [4:0] ndiv = 5'd16;
  logic       divided_gate = 1'b1;
  logic       divided_extra = 1'b0;
  logic       div;
  logic       div_q;

  logic [20:0] din;
  logic [20:0] dout;

  int edge_index = 0;
  int failures = 0;
  int unknowns = 0;
  logic reset_seen = 1'b0;

  // stimulus
  always #(PERIOD / 2) ref_clk = ~ref_clk;
  always @(posedge ref_clk) edge_index <= edge_index + 1;

  assign #(PERIOD / 4) ref_late = ref_clk;
  assign div = ref_clk;
  assign div_q = (ref_late & divided_gate) | divided_extra;
  assign din = {ndiv, band_value, band_override, 4'b0000, lock_ind, div_q, div, rst_n, ref_clk};

  pll_cosim dut (
      .din (din),
      .dout(dout)
  );

  logic [5:0] band;
  logic [4:0] n;
  logic [2:0] icp;
  logic [11:0] observed;

  assign band = dout[5:0];
  assign n = dout[10:6];
  assign icp = dout[17:15];
  assign observed = {band, dout[11], dout[12], dout[13], dout[14], dout[18], dout[19]};

  // checks
  always @(dout or reset_seen)
    if (reset_seen && $isunknown(dout)) begin
      unknowns++;
      $display("%t: unknown output %b", $realtime, dout);
    end

  always @(negedge ref_clk)
    if (reset_seen && (n !== ndiv || icp !== 3'd4 || dout[20] !== 1'b0)) begin
      failures++;
      $display("%t: n %b icp %b dd_clk %b", $realtime, n, icp, dout[20]);
    end

  task automatic expect_out(input string step, input logic [11:0] expected);
    if (observed !== expected) begin
      failures++;
      $display("%t, edge %0d, %s: band %0d restart pre strong weak lock hold %b, expected band %0d %b",
               $realtime, edge_index, step, observed[11:6], observed[5:0], expected[11:6],
               expected[5:0]);
    end
  endtask

  task automatic expect_for(input int cycles, input string step, input logic [11:0] expected);
    repeat (cycles) begin
      @(negedge ref_clk);
      expect_out(step, expected);
    end
  endtask

  // every div_q pulse sits a quarter period after its reference edge, so gating is done
  // while ref_late is low and an extra pulse is placed late in the reference cycle
  task automatic swallow_pulse;
    @(negedge ref_clk);
    #(1.5) divided_gate = 1'b0;
    #(PERIOD) divided_gate = 1'b1;
  endtask

  task automatic extra_pulse;
    @(negedge ref_clk);
    #(1.2) divided_extra = 1'b1;
    #(0.6) divided_extra = 1'b0;
  endtask

  task automatic assert_reset;
    assert_reset_expect(RESET_OUT);
  endtask

  task automatic assert_reset_expect(input logic [11:0] expected);
    #(0.7) rst_n = 1'b0;
    #(0.01) expect_out("reset asserted", expected);
  endtask

  task automatic release_reset(input logic [11:0] expected);
    @(negedge ref_clk);
    #(0.7) rst_n = 1'b1;
    #(0.01) expect_out("reset released", expected);
  endtask

  task automatic raise_lock_ind;
    @(negedge ref_clk);
    #(0.3) lock_ind = 1'b1;
  endtask

  logic [11:0] acquire_out;
  logic [11:0] hold_out;
  logic [11:0] lock_out;

  initial begin
    $timeformat(-9, 3, " ns", 0);
    #(0.5) rst_n = 1'b0;
    #(0.01) reset_seen = 1'b1;
    expect_out("reset", RESET_OUT);
    expect_for(3, "reset held", RESET_OUT);

    // precharge at band 32
    release_reset(RESET_OUT);
    expect_for(SYNC + PRECHARGE - 1, "precharge", RESET_OUT);
    acquire_out = {6'd32, ACQUIRE_OUT};
    expect_for(1, "acquisition", acquire_out);
    expect_for(10, "acquisition held", acquire_out);

    // one sampled cycle of lock_ind must not hand over
    @(negedge ref_clk);
    #(0.3) lock_ind = 1'b1;
    #(PERIOD) lock_ind = 1'b0;
    expect_for(8, "lock_ind glitch", acquire_out);

    // handover and lock
    raise_lock_ind();
    hold_out = {6'd32, HOLD_OUT};
    lock_out = {6'd32, LOCK_OUT};
    expect_for(LOCK_IND - 1, "lock_ind synchronised", acquire_out);
    expect_for(1, "handover", hold_out);
    expect_for(SETTLE + WINDOW - 1, "settle and first window", hold_out);
    expect_for(4 * WINDOW, "locked", lock_out);

    // the window after a missing div_q edge clears lock, the next one restores it
    fork
      swallow_pulse();
      expect_for(WINDOW, "missing edge in window", lock_out);
    join
    expect_for(WINDOW, "window short by one", hold_out);
    expect_for(WINDOW, "relocked", lock_out);

    fork
      begin
        repeat (3) @(negedge ref_clk);
        extra_pulse();
      end
      expect_for(WINDOW, "extra edge in window", lock_out);
    join
    expect_for(WINDOW, "window long by one", hold_out);
    expect_for(WINDOW, "relocked", lock_out);

    // asynchronous reset in hold
    ndiv = 5'd14;
    lock_ind = 1'b0;
    assert_reset();
    expect_for(3, "reset held", RESET_OUT);

    // band override reaches the outputs in reset, holds pre low and goes straight to acquisition
    band_override = 1'b1;
    band_value = 6'd45;
    #(0.01) expect_out("override in reset", OVERRIDE_RESET_OUT);
    release_reset(OVERRIDE_RESET_OUT);
    expect_for(SYNC, "override reset sync", OVERRIDE_RESET_OUT);
    acquire_out = {6'd45, ACQUIRE_OUT};
    hold_out = {6'd45, HOLD_OUT};
    lock_out = {6'd45, LOCK_OUT};
    expect_for(1, "override acquisition", acquire_out);
    expect_for(5, "override acquisition held", acquire_out);

    // lock_ind raised early in acquisition is held back until the wait ends, and an extra div_q
    // edge in every window keeps lock low
    raise_lock_ind();
    fork
      begin
        expect_for(ACQUIRE_WAIT - 7, "override lock_ind held back", acquire_out);
        expect_for(1, "override handover", hold_out);
        expect_for(SETTLE + 7 * WINDOW - 1, "override off frequency", hold_out);
        expect_for(2 * WINDOW, "override locked", lock_out);
      end
      repeat (8) begin
        extra_pulse();
        repeat (WINDOW - 1) @(negedge ref_clk);
      end
    join

    // a reset with the override held keeps the band and leaves the filter alone
    assert_reset_expect(OVERRIDE_RESET_OUT);
    expect_for(2, "override reset", OVERRIDE_RESET_OUT);

    band_override = 1'b0;
    #(0.01) expect_out("override cleared in reset", RESET_OUT);
    expect_for(2, "final reset", RESET_OUT);

    $display("pll_ctrl_tb: failures %0d unknowns %0d", failures, unknowns);
    if (failures != 0 || unknowns != 0) $fatal(1, "pll_ctrl_tb failed");
    $finish;
  end

  initial begin
    #(5000);
    $fatal(1, "pll_ctrl_tb timed out");
  end

endmodule
