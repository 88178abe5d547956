`timescale 1ns / 1ps

module pll_ctrl_tb;

  localparam real PERIOD = 4.0;
  localparam real BUS_PERIOD = 10.0;
  localparam int SYNC = 2;
  localparam int LOCK_IND = 4;
  localparam int ACQUIRE_WAIT = 16;
  localparam int SETTLE = 16;
  localparam int WINDOW = 16;
  localparam real BAND_STEP = 0.015;
  localparam real HALF_STEP = -0.5;
  localparam int GATE = 16;
  localparam int FINAL_GATE = 128;

  logic ref_clk = 1'b0;
  logic ref_running = 1'b1;
  logic bus_clk = 1'b0;
  logic rst_n = 1'b1;

  int edge_index = 0;
  int failures = 0;
  int unknowns = 0;
  logic reset_seen = 1'b0;

  always #(PERIOD / 2) ref_clk = ref_running ? ~ref_clk : 1'b0;
  always #(BUS_PERIOD / 2) bus_clk = ~bus_clk;
  always @(posedge ref_clk) edge_index <= edge_index + 1;

  task automatic fail(input string message);
    failures++;
    $display("%t, edge %0d: %s", $realtime, edge_index, message);
  endtask

  // cosimulation wrapper with the decks' band override
  logic       ref_late;
  logic       lock_ind = 1'b0;
  logic       band_override = 1'b0;
  logic [5:0] band_value = 6'd0;
  logic [4:0] ndiv = 5'd16;
  logic       divided_gate = 1'b1;
  logic       divided_extra = 1'b0;
  logic       cosim_div;
  logic       cosim_div_q;
  logic [20:0] din;
  logic [20:0] dout;

  assign #(PERIOD / 4) ref_late = ref_clk;
  assign cosim_div = ref_clk;
  assign cosim_div_q = (ref_late & divided_gate) | divided_extra;
  assign din = {ndiv, band_value, band_override, 4'b0000, lock_ind, cosim_div_q, cosim_div, rst_n, ref_clk};

  pll_cosim cosim (
      .din (din),
      .dout(dout)
  );

  // band, restart, pre, en_strong, en_weak, lock, hold
  localparam logic [5:0] RESET_OUT = 6'b110000;
  localparam logic [5:0] OVERRIDE_RESET_OUT = 6'b100000;
  localparam logic [5:0] RELEASE_OUT = 6'b000000;
  localparam logic [5:0] ACQUIRE_OUT = 6'b001000;
  localparam logic [5:0] HOLD_OUT = 6'b000101;
  localparam logic [5:0] LOCK_OUT = 6'b000111;

  logic [11:0] observed;
  logic [2:0]  icp_expected;

  assign observed = {dout[5:0], dout[11], dout[12], dout[13], dout[14], dout[18], dout[19]};
  assign icp_expected = (ndiv <= 5'd10) ? 3'd7 : (ndiv >= 5'd24) ? 3'd0 : 3'((5'd24 - ndiv) >> 1);

  always @(dout or reset_seen)
    if (reset_seen && $isunknown(dout)) begin
      unknowns++;
      $display("%t: unknown cosim output %b", $realtime, dout);
    end

  always @(negedge ref_clk)
    if (reset_seen && (dout[10:6] !== ndiv || dout[17:15] !== icp_expected || dout[20] !== 1'b0))
      fail($sformatf("cosim n %b icp %b dd_clk %b", dout[10:6], dout[17:15], dout[20]));

  task automatic expect_out(input string step, input logic [5:0] band, input logic [5:0] expected);
    if (observed !== {band, expected})
      fail($sformatf("%s: band %0d restart pre strong weak lock hold %b, expected band %0d %b", step,
                     observed[11:6], observed[5:0], band, expected));
  endtask

  task automatic expect_for(input int cycles, input string step, input logic [5:0] band,
                            input logic [5:0] expected);
    repeat (cycles) begin
      @(negedge ref_clk);
      expect_out(step, band, expected);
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

  task automatic raise_lock_ind;
    @(negedge ref_clk);
    #(0.3) lock_ind = 1'b1;
  endtask

  // acquisition from release to lock with lock_ind already high
  task automatic override_relock(input string step, input logic [5:0] band);
    expect_for(1, {step, " release"}, band, RELEASE_OUT);
    expect_for(ACQUIRE_WAIT - 1, {step, " acquisition"}, band, ACQUIRE_OUT);
    expect_for(SETTLE + WINDOW, {step, " settle"}, band, HOLD_OUT);
    expect_for(WINDOW, {step, " locked"}, band, LOCK_OUT);
  endtask

  task automatic cosim_sequence;
    ndiv = 5'd16;
    #(0.5) rst_n = 1'b0;
    #(0.01) reset_seen = 1'b1;
    expect_out("reset", 6'd32, RESET_OUT);
    expect_for(3, "reset held", 6'd32, RESET_OUT);

    // band override reaches the outputs in reset, holds pre low and goes straight to acquisition
    band_override = 1'b1;
    band_value = 6'd45;
    #(0.01) expect_out("override in reset", 6'd45, OVERRIDE_RESET_OUT);
    @(negedge ref_clk);
    #(0.7) rst_n = 1'b1;
    expect_for(SYNC, "override reset sync", 6'd45, OVERRIDE_RESET_OUT);
    expect_for(1, "override release", 6'd45, RELEASE_OUT);
    expect_for(5, "override acquisition", 6'd45, ACQUIRE_OUT);

    // one sampled cycle of lock_ind must not hand over
    @(negedge ref_clk);
    #(0.3) lock_ind = 1'b1;
    #(PERIOD) lock_ind = 1'b0;
    expect_out("lock_ind glitch", 6'd45, ACQUIRE_OUT);

    // lock_ind raised early is held back until the wait ends, and an extra div_q edge in
    // every window keeps lock low
    raise_lock_ind();
    fork
      begin
        expect_for(ACQUIRE_WAIT - 9, "lock_ind held back", 6'd45, ACQUIRE_OUT);
        expect_for(1, "handover", 6'd45, HOLD_OUT);
        expect_for(SETTLE + 5 * WINDOW - 1, "off frequency", 6'd45, HOLD_OUT);
        expect_for(2 * WINDOW, "locked", 6'd45, LOCK_OUT);
      end
      repeat (6) begin
        extra_pulse();
        repeat (WINDOW - 1) @(negedge ref_clk);
      end
    join

    // a missing div_q edge after lock is a loss of lock and starts again at the override band
    fork
      swallow_pulse();
      expect_for(WINDOW, "missing edge", 6'd45, LOCK_OUT);
    join
    expect_for(1, "loss of lock", 6'd45, OVERRIDE_RESET_OUT);
    override_relock("after missing edge", 6'd45);

    // an extra edge, and the hold pump code follows N
    ndiv = 5'd18;
    fork
      begin
        repeat (3) @(negedge ref_clk);
        extra_pulse();
      end
      expect_for(WINDOW, "extra edge", 6'd45, LOCK_OUT);
    join
    expect_for(1, "loss of lock", 6'd45, OVERRIDE_RESET_OUT);
    override_relock("after extra edge", 6'd45);

    // lock_ind dropping in hold is a loss of lock too
    @(negedge ref_clk);
    #(0.3) lock_ind = 1'b0;
    expect_for(LOCK_IND - 1, "lock_ind dropping", 6'd45, LOCK_OUT);
    expect_for(1, "lock_ind dropped", 6'd45, OVERRIDE_RESET_OUT);
    expect_for(1, "release after drop", 6'd45, RELEASE_OUT);
    expect_for(3, "acquisition after drop", 6'd45, ACQUIRE_OUT);

    // a reset with the override held keeps the band and leaves the filter alone
    ndiv = 5'd14;
    #(0.7) rst_n = 1'b0;
    #(0.01) expect_out("override reset", 6'd45, OVERRIDE_RESET_OUT);
    expect_for(2, "override reset held", 6'd45, OVERRIDE_RESET_OUT);
    band_override = 1'b0;
    #(0.01) expect_out("override cleared in reset", 6'd32, RESET_OUT);
    expect_for(2, "final reset", 6'd32, RESET_OUT);
  endtask

  // pll_ctrl with a ring and divider model
  real        ring_centre = 4.0 / (1.0 + 8 * BAND_STEP);
  real        pulled_offset = 0.0;
  real        release_phase = 0.0;
  logic       pulled = 1'b0;
  logic       lock_ind_top = 1'b0;
  logic       div = 1'b0;
  logic       div_q = 1'b0;
  logic [3:0] dcomp;
  logic [4:0] trim_target[4] = '{5'd5, 5'd12, 5'd19, 5'd26};

  logic [4:0] bus_addr = '0;
  logic [7:0] bus_wdata = '0;
  logic       bus_we = 1'b0;
  logic       bus_re = 1'b0;

  `include "pll_ctrl_outputs.svh"

  pll_ctrl dut (.*, .lock_ind(lock_ind_top));

  function automatic real band_ghz(input int code, input logic half);
    return ring_centre * (1.0 + BAND_STEP * (code - 32 + (half ? HALF_STEP : 0.0)));
  endfunction

  function automatic int nearest_band(input real target);
    int best = 0;
    for (int code = 1; code < 64; code++)
      if ((band_ghz(code, 1'b0) - target) ** 2 < (band_ghz(best, 1'b0) - target) ** 2) best = code;
    return best;
  endfunction

  function automatic real ring_ghz;
    if (pulled && (en_strong || en_weak)) return n * 0.25 * (1.0 + pulled_offset);
    return band_ghz(band, search_half);
  endfunction

  // divider: first div edge N ring periods after the release, less the part of a ring period
  // that had passed at the release
  always @(negedge restart) begin
    real period;
    period = n / ring_ghz();
    #(period * (1.0 - release_phase / n));
    while (restart === 1'b0) begin
      div <= 1'b1;
      div <= #(period / 2) 1'b0;
      div_q <= #(period / 4) 1'b1;
      div_q <= #(period * 3 / 4) 1'b0;
      period = n / ring_ghz();
      #(period);
    end
  end

  // a higher code raises the duty
  always_comb begin
    dcomp[0] = trim0 > trim_target[0];
    dcomp[1] = trim1 > trim_target[1];
    dcomp[2] = trim2 > trim_target[2];
    dcomp[3] = trim3 > trim_target[3];
  end

  // length of the last search gate, and the half step in every gate: high in the 16-cycle gates,
  // low in the final gates
  int   gate_length = 0;
  int   last_gate = 0;
  logic gate_half = 1'b0;
  always @(posedge ref_clk)
    if (!rst_n) gate_length <= 0;
    else if (pre && !restart) begin
      if (gate_length == 0) gate_half <= search_half;
      else if (search_half !== gate_half) fail("search_half changed inside a gate");
      gate_length <= gate_length + 1;
    end else if (pre && gate_length != 0) begin
      if (!(gate_length == GATE && gate_half) && !(gate_length == FINAL_GATE && !gate_half))
        fail($sformatf("gate of %0d cycles with search_half %b", gate_length, gate_half));
      last_gate <= gate_length;
      gate_length <= 0;
    end

  logic [49:0] watched;

  assign watched = {pre, restart, en_strong, en_weak, search_half, band, lock, hold, dd_clk, icp, n,
                    trim0, trim1, trim2, trim3, bus_rdata};

  always @(negedge ref_clk)
    if (reset_seen && rst_n && $isunknown(watched)) begin
      unknowns++;
      $display("%t: unknown pll_ctrl output %b", $realtime, watched);
    end

  // the strong pump waits one cycle after every release
  logic restart_last = 1'b1;
  always @(posedge ref_clk) begin
    #(0.5);
    if (rst_n && restart_last && !restart && en_strong) fail("strong pump on at the release");
    if (rst_n && search_half && !pre) fail("search_half high outside the search");
    if (rst_n && pre && (en_strong || en_weak)) fail("pump on in precharge or search");
    restart_last = restart;
  end

  // returns to precharge, and any rise of the lock pin while the reference comes back
  int  returns = 0;
  logic outage_watch = 1'b0;
  always @(posedge pre) returns++;
  always @(posedge lock) if (outage_watch) fail("lock pin high as the reference returns");

  task automatic bus_write(input logic [4:0] address, input logic [7:0] data);
    @(negedge bus_clk);
    bus_addr = address;
    bus_wdata = data;
    bus_we = 1'b1;
    @(negedge bus_clk);
    bus_we = 1'b0;
  endtask

  task automatic bus_read(input logic [4:0] address, output logic [7:0] data);
    @(negedge bus_clk);
    bus_addr = address;
    bus_re = 1'b1;
    @(negedge bus_clk);
    bus_re = 1'b0;
    data = bus_rdata;
  endtask

  task automatic expect_register(input string step, input logic [4:0] address,
                                 input logic [7:0] expected);
    logic [7:0] data;
    bus_read(address, data);
    if (data !== expected)
      fail($sformatf("%s: register %h reads %b, expected %b", step, address, data, expected));
  endtask

  // waits for lock with lock_ind following the pull-in
  task automatic wait_lock(input string step, input int cycles);
    int count = 0;
    while (!lock && count < cycles) begin
      @(negedge ref_clk);
      lock_ind_top = en_strong && pulled || hold;
      count++;
    end
    if (!lock) fail({step, ": no lock"});
  endtask

  task automatic top_sequence;
    int         expected_band;
    logic [7:0] data;

    pulled = 1'b1;
    rst_n = 1'b0;
    repeat (3) @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(negedge bus_clk);
    expected_band = nearest_band(4.0);
    expect_register("reset", 5'h00, 8'h01);
    expect_register("reset", 5'h02, 8'd16);
    expect_register("reset", 5'h09, 8'h30);

    // precharge, band search, lock and trim
    wait_lock("first lock", 1000);
    if (band !== 6'(expected_band)) fail($sformatf("band %0d, expected %0d", band, expected_band));
    if (icp !== 3'd4) fail("hold pump code at N = 16");
    wait (!dd_clk && dut.core.trim_done === 1'b1);
    repeat (20) @(negedge bus_clk);
    expect_register("locked", 5'h01, 8'b00000011);
    expect_register("locked", 5'h03, 8'(expected_band));
    for (int p = 0; p < 4; p++) expect_register("trim", 5'(5 + p), 8'(trim_target[p]));
    if ({trim3, trim2, trim1, trim0} !== {trim_target[3], trim_target[2], trim_target[1], trim_target[0]})
      fail("trim outputs");

    // NDIV outside 14..18 is refused
    bus_write(5'h02, 8'd19);
    expect_register("refused", 5'h02, 8'd16);
    expect_register("refused", 5'h01, 8'b10000011);
    expect_register("refused cleared", 5'h01, 8'b00000011);

    // drift by two band steps after lock is a loss of lock and ends in a neighbour band
    ring_centre = ring_centre * (1.0 - 2 * BAND_STEP);
    expected_band = nearest_band(4.0);
    pulled_offset = 0.01;
    wait (!lock);
    pulled_offset = 0.0;
    wait_lock("relock", 1000);
    if (band !== 6'(expected_band)) fail($sformatf("band %0d after drift, expected %0d", band, expected_band));
    repeat (10) @(negedge bus_clk);
    expect_register("relocked", 5'h01, 8'b00100011);

    // a write of NDIV restarts the search at the new ratio
    bus_write(5'h02, 8'd15);
    wait (pre);
    expected_band = nearest_band(3.75);
    wait_lock("N = 15", 1000);
    if (band !== 6'(expected_band) || icp !== 3'd4 || n !== 5'd15)
      fail($sformatf("N = 15: band %0d icp %0d n %0d, expected band %0d", band, icp, n, expected_band));

    // 0.1 band step above a boundary, where a 16-cycle gate released late in a ring period calls
    // the ring fast and only the final gate finds the nearer band
    ring_centre = 4.0 / (1.0 + 7.6 * BAND_STEP);
    release_phase = 0.9;
    bus_write(5'h02, 8'd16);
    wait (pre);
    expected_band = nearest_band(4.0);
    wait_lock("near a boundary", 1000);
    if (band !== 6'(expected_band)) fail($sformatf("band %0d near a boundary, expected %0d", band, expected_band));
    if (last_gate != FINAL_GATE) fail($sformatf("final gate of %0d cycles", last_gate));

    // A reference outage in lock clears the pin through the watchdog, and the pin stays low from
    // the first returning edge until the core has taken the failure path. The ring runs 1.5x fast
    // in the outage, so div_q sees the returning edges before the reference domain can react.
    ref_running = 1'b0;
    pulled_offset = 0.5;
    #(12 * PERIOD);
    if (lock !== 1'b0) fail("lock pin high 12 periods into the outage");
    outage_watch = 1'b1;
    #(28 * PERIOD);
    ref_running = 1'b1;
    repeat (100) @(negedge ref_clk);
    outage_watch = 1'b0;
    pulled_offset = 0.0;
    wait_lock("after the outage", 1000);
    repeat (10) @(negedge bus_clk);
    expect_register("after the outage", 5'h01, 8'b00100011);

    // a target outside every band ends in the search with the failure flagged
    ring_centre = 10.0;
    bus_write(5'h02, 8'd16);
    wait (pre);
    lock_ind_top = 1'b0;
    pulled = 1'b0;
    repeat (6000) @(negedge ref_clk);
    if (lock || en_strong || en_weak || !pre || !restart) fail("failed search claims lock or runs a pump");
    expect_register("search failed", 5'h01, 8'b00001100);

    // a retry limit written below the count stops the core at the next return
    bus_write(5'h09, 8'hf0);
    bus_write(5'h02, 8'd16);
    wait (pre);
    returns = 0;
    wait (returns == 5);
    bus_write(5'h09, 8'h20);
    repeat (1200) @(negedge ref_clk);
    if (lock || en_strong || en_weak || !pre || !restart) fail("stopped core claims lock or runs a pump");
    if (returns != 6) fail($sformatf("%0d returns after the limit of 2 was written at 5", returns - 5));
    expect_register("limit below the count", 5'h01, 8'b00001100);
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);
    cosim_sequence();
    top_sequence();
    $display("pll_ctrl_tb: failures %0d unknowns %0d", failures, unknowns);
    if (failures != 0 || unknowns != 0) $fatal(1, "pll_ctrl_tb failed");
    $finish;
  end

  initial begin
    #(150000);
    $fatal(1, "pll_ctrl_tb timed out");
  end

endmodule
