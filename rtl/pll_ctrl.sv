module pll_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       div,
    input  logic       div_q,
    input  logic       lock_ind,
    input  logic [3:0] dcomp,
    output logic [5:0] band,
    output logic       search_half,
    output logic [4:0] n,
    output logic       restart,
    output logic       pre,
    output logic       en_strong,
    output logic       en_weak,
    output logic [2:0] icp,
    output logic       lock,
    output logic       hold,
    output logic       dd_clk,
    output logic [4:0] trim0,
    output logic [4:0] trim1,
    output logic [4:0] trim2,
    output logic [4:0] trim3,
    input  logic       bus_clk,
    input  logic [4:0] bus_addr,
    input  logic [7:0] bus_wdata,
    input  logic       bus_we,
    input  logic       bus_re,
    output logic [7:0] bus_rdata
);

  localparam int CONFIG_BITS = 49;
  localparam int STATUS_BITS = 32;

  // reset synchronisers
  logic bus_reset_n;
  logic ref_reset_n;

  pll_reset_sync bus_reset (
      .clk    (bus_clk),
      .rst_n  (rst_n),
      .reset_n(bus_reset_n)
  );

  pll_reset_sync ref_reset (
      .clk    (ref_clk),
      .rst_n  (rst_n),
      .reset_n(ref_reset_n)
  );

  // register block
  logic            bus_enable;
  logic            bus_soft_reset;
  logic            bus_search_request;
  logic            bus_band_override;
  logic            bus_trim_override;
  logic            bus_skip_trim;
  logic [4:0]      bus_ndiv;
  logic [5:0]      bus_band_value;
  logic            bus_icp_override;
  logic [2:0]      bus_icp_value;
  logic [3:0][4:0] bus_trim_value;
  logic [1:0]      bus_settle_select;
  logic [1:0]      bus_window_select;
  logic [3:0]      bus_retry_limit;
  logic            config_taken;
  logic            config_waiting;

  logic            bus_lock;
  logic            bus_hold;
  logic            bus_search_failed;
  logic            bus_acquire_failed;
  logic            bus_trim_failed;
  logic            bus_lock_lost_toggle;
  logic [5:0]      bus_band_found;
  logic [3:0][4:0] bus_trim_found;

  pll_regs registers (
      .bus_clk         (bus_clk),
      .reset_n         (bus_reset_n),
      .bus_addr        (bus_addr),
      .bus_wdata       (bus_wdata),
      .bus_we          (bus_we),
      .bus_re          (bus_re),
      .bus_rdata       (bus_rdata),
      .enable          (bus_enable),
      .soft_reset      (bus_soft_reset),
      .search_request  (bus_search_request),
      .band_override   (bus_band_override),
      .trim_override   (bus_trim_override),
      .skip_trim       (bus_skip_trim),
      .ndiv            (bus_ndiv),
      .band_value      (bus_band_value),
      .icp_override    (bus_icp_override),
      .icp_value       (bus_icp_value),
      .trim_value      (bus_trim_value),
      .settle_select   (bus_settle_select),
      .window_select   (bus_window_select),
      .retry_limit     (bus_retry_limit),
      .config_taken    (config_taken),
      .config_waiting  (config_waiting),
      .lock            (bus_lock),
      .hold            (bus_hold),
      .search_failed   (bus_search_failed),
      .acquire_failed  (bus_acquire_failed),
      .trim_failed     (bus_trim_failed),
      .lock_lost_toggle(bus_lock_lost_toggle),
      .band_found      (bus_band_found),
      .trim_found      (bus_trim_found)
  );

  // configuration into the reference domain
  logic [CONFIG_BITS-1:0] bus_config;
  logic [CONFIG_BITS-1:0] ref_config;
  logic                   config_fresh;

  localparam logic [CONFIG_BITS-1:0] CONFIG_RESET = {
    1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 5'd16, 6'd32, 1'b0, 3'd4, {4{5'd16}}, 2'd0, 2'd0, 4'd3
  };

  assign bus_config = {
    bus_enable,
    bus_soft_reset,
    bus_search_request,
    bus_band_override,
    bus_trim_override,
    bus_skip_trim,
    bus_ndiv,
    bus_band_value,
    bus_icp_override,
    bus_icp_value,
    bus_trim_value,
    bus_settle_select,
    bus_window_select,
    bus_retry_limit
  };

  pll_bundle_sync #(
      .WIDTH      (CONFIG_BITS),
      .RESET_VALUE(CONFIG_RESET)
  ) config_crossing (
      .source_clk    (bus_clk),
      .source_reset_n(bus_reset_n),
      .source_data   (bus_config),
      .source_taken  (config_taken),
      .source_waiting(config_waiting),
      .target_clk    (ref_clk),
      .target_reset_n(ref_reset_n),
      .target_data   (ref_config),
      .target_fresh  (config_fresh)
  );

  logic            enable;
  logic            soft_reset_flag;
  logic            search_request_flag;
  logic            band_override;
  logic            trim_override;
  logic            skip_trim;
  logic [4:0]      ndiv;
  logic [5:0]      band_value;
  logic            icp_override;
  logic [2:0]      icp_value;
  logic [3:0][4:0] trim_value;
  logic [1:0]      settle_select;
  logic [1:0]      window_select;
  logic [3:0]      retry_limit;

  assign {
    enable,
    soft_reset_flag,
    search_request_flag,
    band_override,
    trim_override,
    skip_trim,
    ndiv,
    band_value,
    icp_override,
    icp_value,
    trim_value,
    settle_select,
    window_select,
    retry_limit
  } = ref_config;

  // reference domain
  logic [3:0][4:0] trim_found;
  logic            search_failed;
  logic            acquire_failed;
  logic            trim_failed;
  logic            lock_lost_toggle;

  pll_core core (
      .ref_clk         (ref_clk),
      .rst_n           (rst_n),
      .div             (div),
      .div_q           (div_q),
      .lock_ind        (lock_ind),
      .dcomp           (dcomp),
      .enable          (enable),
      .soft_reset      (config_fresh & soft_reset_flag),
      .search_request  (config_fresh & search_request_flag),
      .band_override   (band_override),
      .band_value      (band_value),
      .ndiv            (ndiv),
      .icp_override    (icp_override),
      .icp_value       (icp_value),
      .trim_override   (trim_override),
      .skip_trim       (skip_trim),
      .trim_value      (trim_value),
      .settle_select   (settle_select),
      .window_select   (window_select),
      .retry_limit     (retry_limit),
      .band            (band),
      .search_half     (search_half),
      .n               (n),
      .restart         (restart),
      .pre             (pre),
      .en_strong       (en_strong),
      .en_weak         (en_weak),
      .icp             (icp),
      .lock            (lock),
      .hold            (hold),
      .dd_clk          (dd_clk),
      .trim0           (trim0),
      .trim1           (trim1),
      .trim2           (trim2),
      .trim3           (trim3),
      .trim_found      (trim_found),
      .search_failed   (search_failed),
      .acquire_failed  (acquire_failed),
      .trim_failed     (trim_failed),
      .lock_lost_toggle(lock_lost_toggle)
  );

  // status into the bus domain
  logic [STATUS_BITS-1:0] ref_status;
  logic [STATUS_BITS-1:0] bus_status;

  localparam logic [STATUS_BITS-1:0] STATUS_RESET = {6'b000000, 6'd32, {4{5'd16}}};

  assign ref_status = {
    lock, hold, search_failed, acquire_failed, trim_failed, lock_lost_toggle, band, trim_found
  };

  /* verilator lint_off PINCONNECTEMPTY */
  pll_bundle_sync #(
      .WIDTH      (STATUS_BITS),
      .RESET_VALUE(STATUS_RESET)
  ) status_crossing (
      .source_clk    (ref_clk),
      .source_reset_n(ref_reset_n),
      .source_data   (ref_status),
      .source_taken  (),
      .source_waiting(),
      .target_clk    (bus_clk),
      .target_reset_n(bus_reset_n),
      .target_data   (bus_status),
      .target_fresh  ()
  );
  /* verilator lint_on PINCONNECTEMPTY */

  assign {
    bus_lock,
    bus_hold,
    bus_search_failed,
    bus_acquire_failed,
    bus_trim_failed,
    bus_lock_lost_toggle,
    bus_band_found,
    bus_trim_found
  } = bus_status;

endmodule
