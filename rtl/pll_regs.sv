module pll_regs (
    input  logic            bus_clk,
    input  logic            reset_n,
    input  logic [4:0]      bus_addr,
    input  logic [7:0]      bus_wdata,
    input  logic            bus_we,
    input  logic            bus_re,
    output logic [7:0]      bus_rdata,

    // register values, bus domain
    output logic            enable,
    output logic            soft_reset,
    output logic            search_request,
    output logic            band_override,
    output logic            trim_override,
    output logic            skip_trim,
    output logic [4:0]      ndiv,
    output logic [5:0]      band_value,
    output logic            icp_override,
    output logic [2:0]      icp_value,
    output logic [3:0][4:0] trim_value,
    output logic [1:0]      settle_select,
    output logic [1:0]      window_select,
    output logic [3:0]      retry_limit,
    input  logic            config_taken,
    input  logic            config_waiting,

    // status from the reference domain
    input  logic            lock,
    input  logic            hold,
    input  logic            search_failed,
    input  logic            acquire_failed,
    input  logic            trim_failed,
    input  logic            lock_lost_toggle,
    input  logic [5:0]      band_found,
    input  logic [3:0][4:0] trim_found
);

  localparam logic [4:0] ADDRESS_CTRL = 5'h00;
  localparam logic [4:0] ADDRESS_STATUS = 5'h01;
  localparam logic [4:0] ADDRESS_NDIV = 5'h02;
  localparam logic [4:0] ADDRESS_BAND = 5'h03;
  localparam logic [4:0] ADDRESS_ICP = 5'h04;
  localparam logic [4:0] ADDRESS_DTRIM0 = 5'h05;
  localparam logic [4:0] ADDRESS_DTRIM3 = 5'h08;
  localparam logic [4:0] ADDRESS_LOCKCFG = 5'h09;

  // the configuration handshake stalls when the reference stops, which is taken as its loss
  localparam int REFERENCE_TIMEOUT = 31;

  logic       write_ctrl;
  logic       write_ndiv;
  logic       write_band;
  logic       ndiv_valid;
  logic       lock_lost_seen;
  logic       lock_lost_sticky;
  logic       ref_lost_sticky;
  logic       ndiv_refused_sticky;
  logic       read_status;
  logic [4:0] reference_wait;
  logic [7:0] status;
  logic [1:0] trim_index;

  assign write_ctrl  = bus_we && bus_addr == ADDRESS_CTRL;
  assign write_ndiv  = bus_we && bus_addr == ADDRESS_NDIV;
  assign write_band  = bus_we && bus_addr == ADDRESS_BAND;
  assign ndiv_valid  = bus_wdata[4:0] >= 5'd14 && bus_wdata[4:0] <= 5'd18 && bus_wdata[7:5] == '0;
  assign read_status = bus_re && bus_addr == ADDRESS_STATUS;
  assign trim_index  = 2'(bus_addr - ADDRESS_DTRIM0);

  // writable registers
  always_ff @(posedge bus_clk or negedge reset_n)
    if (!reset_n) begin
      enable        <= 1'b1;
      band_override <= 1'b0;
      trim_override <= 1'b0;
      skip_trim     <= 1'b0;
      ndiv          <= 5'd16;
      band_value    <= 6'd32;
      icp_override  <= 1'b0;
      icp_value     <= 3'd4;
      trim_value    <= {4{5'd16}};
      settle_select <= 2'd0;
      window_select <= 2'd0;
      retry_limit   <= 4'd3;
    end else if (bus_we) begin
      case (bus_addr)
        ADDRESS_CTRL: begin
          enable        <= bus_wdata[0];
          band_override <= bus_wdata[2];
          trim_override <= bus_wdata[3];
          skip_trim     <= bus_wdata[4];
        end
        ADDRESS_NDIV: if (ndiv_valid) ndiv <= bus_wdata[4:0];
        ADDRESS_BAND: band_value <= bus_wdata[5:0];
        ADDRESS_ICP: begin
          icp_value    <= bus_wdata[2:0];
          icp_override <= bus_wdata[3];
        end
        ADDRESS_LOCKCFG: begin
          settle_select <= bus_wdata[1:0];
          window_select <= bus_wdata[3:2];
          retry_limit   <= bus_wdata[7:4];
        end
        default:
          if (bus_addr >= ADDRESS_DTRIM0 && bus_addr <= ADDRESS_DTRIM3)
            trim_value[trim_index] <= bus_wdata[4:0];
      endcase
    end

  // requests wait here until the handshake takes them
  always_ff @(posedge bus_clk or negedge reset_n)
    if (!reset_n) begin
      soft_reset     <= 1'b0;
      search_request <= 1'b0;
    end else begin
      if (write_ctrl && bus_wdata[1]) soft_reset <= 1'b1;
      else if (config_taken) soft_reset <= 1'b0;

      if ((write_ndiv && ndiv_valid) || write_band) search_request <= 1'b1;
      else if (config_taken) search_request <= 1'b0;
    end

  // sticky status, cleared by a read of STATUS
  always_ff @(posedge bus_clk or negedge reset_n)
    if (!reset_n) begin
      lock_lost_seen      <= 1'b0;
      lock_lost_sticky    <= 1'b0;
      ref_lost_sticky     <= 1'b0;
      ndiv_refused_sticky <= 1'b0;
      reference_wait      <= '0;
    end else begin
      lock_lost_seen <= lock_lost_toggle;

      if (!config_waiting) reference_wait <= '0;
      else if (reference_wait != 5'(REFERENCE_TIMEOUT)) reference_wait <= reference_wait + 1'b1;

      if (lock_lost_toggle != lock_lost_seen) lock_lost_sticky <= 1'b1;
      else if (read_status) lock_lost_sticky <= 1'b0;

      if (reference_wait == 5'(REFERENCE_TIMEOUT)) ref_lost_sticky <= 1'b1;
      else if (read_status) ref_lost_sticky <= 1'b0;

      if (write_ndiv && !ndiv_valid) ndiv_refused_sticky <= 1'b1;
      else if (read_status) ndiv_refused_sticky <= 1'b0;
    end

  assign status = {
    ndiv_refused_sticky,
    ref_lost_sticky,
    lock_lost_sticky,
    trim_failed,
    acquire_failed,
    search_failed,
    hold,
    lock
  };

  // read data
  always_ff @(posedge bus_clk or negedge reset_n)
    if (!reset_n) bus_rdata <= '0;
    else if (bus_re)
      case (bus_addr)
        ADDRESS_CTRL:    bus_rdata <= {3'b000, skip_trim, trim_override, band_override, 1'b0, enable};
        ADDRESS_STATUS:  bus_rdata <= status;
        ADDRESS_NDIV:    bus_rdata <= {3'b000, ndiv};
        ADDRESS_BAND:    bus_rdata <= {2'b00, band_found};
        ADDRESS_ICP:     bus_rdata <= {4'b0000, icp_override, icp_value};
        ADDRESS_LOCKCFG: bus_rdata <= {retry_limit, window_select, settle_select};
        default:
          if (bus_addr >= ADDRESS_DTRIM0 && bus_addr <= ADDRESS_DTRIM3)
            bus_rdata <= {3'b000, trim_found[trim_index]};
          else bus_rdata <= '0;
      endcase

endmodule
