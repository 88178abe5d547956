`timescale 1ns / 1ps

module pll_ctrl_reset_tb;

  localparam real PERIOD = 4.0;
  localparam real BUS_PERIOD = 10.0;

  logic       ref_clk = 1'b0;
  logic       bus_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       div = 1'b0;
  logic       div_q = 1'b0;
  logic       divider_running = 1'b0;
  logic       lock_ind = 1'b0;
  logic [3:0] dcomp = 4'b0000;
  logic [4:0] bus_addr = 5'd0;
  logic [7:0] bus_wdata = 8'd0;
  logic       bus_we = 1'b0;
  logic       bus_re = 1'b0;

  `include "pll_ctrl_outputs.svh"

  pll_ctrl dut (.*);

  always #(PERIOD / 2) ref_clk = ~ref_clk;
  always #(BUS_PERIOD / 2) bus_clk = ~bus_clk;

  // divided clocks at the reference rate once the divider runs
  always @(posedge ref_clk)
    if (divider_running) begin
      #(0.3) div = 1'b1;
      #(1.0) div_q = 1'b1;
      #(1.0) div = 1'b0;
      #(1.0) div_q = 1'b0;
    end

  logic [49:0] outputs;
  int          unknown_bits = 0;
  int          samples = 0;

  assign outputs = {band, search_half, n, restart, pre, en_strong, en_weak, icp, lock, hold,
                    dd_clk, trim0, trim1, trim2, trim3, bus_rdata};

  task automatic sample;
    samples++;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown_bits++;
        $display("%t: output bit %0d is %b", $realtime, i, outputs[i]);
      end
  endtask

  // the reset edge comes at 1 ns, so every sample is taken after it
  always @(negedge ref_clk) if ($realtime > 1.5) sample();
  always @(negedge bus_clk) if ($realtime > 1.5) sample();

  task automatic read_every_register;
    for (int address = 0; address < 32; address++) begin
      @(negedge bus_clk);
      bus_addr = 5'(address);
      bus_re = 1'b1;
      @(negedge bus_clk);
      bus_re = 1'b0;
    end
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // held in reset with every input driven
    #(1.0) rst_n = 1'b0;
    repeat (10) @(negedge ref_clk);
    read_every_register();

    // released with the divider quiet, then running
    @(negedge ref_clk);
    #(0.7) rst_n = 1'b1;
    repeat (20) @(negedge ref_clk);
    read_every_register();
    divider_running = 1'b1;
    repeat (100) @(negedge ref_clk);
    read_every_register();

    $display("reset_unknowns = %0d", unknown_bits);
    $display("pll_ctrl_reset_tb: %0d samples of %0d output bits", samples, $bits(outputs));
    $finish;
  end

endmodule
