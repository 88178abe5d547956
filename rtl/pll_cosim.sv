module pll_cosim (
    input  logic [20:0] din,
    output logic [20:0] dout
);

  // bus_clk does not run in the transistor decks, so the register values are tied to their reset
  // values here. Trim is skipped because dout carries no trim code and dd_clk would otherwise
  // clock the duty detectors after lock.
  /* verilator lint_off PINCONNECTEMPTY */
  pll_core core (
      .ref_clk         (din[0]),
      .rst_n           (din[1]),
      .div             (din[2]),
      .div_q           (din[3]),
      .lock_ind        (din[4]),
      .dcomp           (din[8:5]),
      .enable          (1'b1),
      .soft_reset      (1'b0),
      .search_request  (1'b0),
      .band_override   (din[9]),
      .band_value      (din[15:10]),
      .ndiv            (din[20:16]),
      .icp_override    (1'b0),
      .icp_value       (3'd4),
      .trim_override   (1'b0),
      .skip_trim       (1'b1),
      .trim_value      ({4{5'd16}}),
      .settle_select   (2'd0),
      .window_select   (2'd0),
      .retry_limit     (4'd3),
      .band            (dout[5:0]),
      .search_half     (),
      .n               (dout[10:6]),
      .restart         (dout[11]),
      .pre             (dout[12]),
      .en_strong       (dout[13]),
      .en_weak         (dout[14]),
      .icp             (dout[17:15]),
      .lock            (dout[18]),
      .hold            (dout[19]),
      .dd_clk          (dout[20]),
      .trim0           (),
      .trim1           (),
      .trim2           (),
      .trim3           (),
      .trim_found      (),
      .search_failed   (),
      .acquire_failed  (),
      .trim_failed     (),
      .lock_lost_toggle()
  );
  /* verilator lint_on PINCONNECTEMPTY */

endmodule
