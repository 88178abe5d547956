module pll_core (
    input  logic            ref_clk,
    input  logic            rst_n,
    input  logic            div,
    input  logic            div_q,
    input  logic            lock_ind,
    input  logic [3:0]      dcomp,

    // register values, reference domain
    input  logic            enable,
    input  logic            soft_reset,
    input  logic            search_request,
    input  logic            band_override,
    input  logic [5:0]      band_value,
    input  logic [4:0]      ndiv,
    input  logic            icp_override,
    input  logic [2:0]      icp_value,
    input  logic            trim_override,
    input  logic            skip_trim,
    input  logic [3:0][4:0] trim_value,
    input  logic [1:0]      settle_select,
    input  logic [1:0]      window_select,
    input  logic [3:0]      retry_limit,

    output logic [5:0]      band,
    output logic            search_half,
    output logic [4:0]      n,
    output logic            restart,
    output logic            pre,
    output logic            en_strong,
    output logic            en_weak,
    output logic [2:0]      icp,
    output logic            lock,
    output logic            hold,
    output logic            dd_clk,
    output logic [4:0]      trim0,
    output logic [4:0]      trim1,
    output logic [4:0]      trim2,
    output logic [4:0]      trim3,

    // status, reference domain
    output logic [3:0][4:0] trim_found,
    output logic            search_failed,
    output logic            acquire_failed,
    output logic            trim_failed,
    output logic            lock_lost_toggle
);

  localparam int PRECHARGE_CYCLES = 50;
  localparam int GATE_CYCLES = 16;
  localparam int FINAL_GATE_CYCLES = 128;
  localparam int ACQUIRE_MINIMUM = 16;
  localparam int TIMEOUT_CYCLES = 250;
  localparam int MISMATCH_LIMIT = 8;
  localparam int WALK_LIMIT = 3;
  localparam int WATCHDOG_EDGES = 8;
  localparam int TRIM_SETTLE = 16;
  localparam logic [5:0] BAND_START = 6'd32;
  localparam logic [4:0] TRIM_START = 5'd16;

  localparam logic [7:0] RELEASE_SLOT = 8'd3;
  localparam logic [7:0] CLOSE_SLOT = RELEASE_SLOT + 8'(GATE_CYCLES);
  localparam logic [7:0] FINAL_CLOSE_SLOT = RELEASE_SLOT + 8'(FINAL_GATE_CYCLES);
  localparam logic [7:0] SPLIT_SLOT = RELEASE_SLOT + 8'(FINAL_GATE_CYCLES / 2);

  // the count wraps and is sized for a div_q of up to 8x the reference rate over the longest window
  localparam int COUNT_BITS = $clog2(8 * 128 + 1);

  typedef enum logic [2:0] {
    STATE_IDLE,
    STATE_PRECHARGE,
    STATE_SEARCH,
    STATE_ACQUIRE,
    STATE_SETTLE,
    STATE_WATCH,
    STATE_STOPPED
  } state_t;

  // reset synchronisers
  logic reset_n;
  logic divided_reset_n;

  pll_reset_sync reference_reset (
      .clk    (ref_clk),
      .rst_n  (rst_n),
      .reset_n(reset_n)
  );

  pll_reset_sync divided_reset (
      .clk    (div_q),
      .rst_n  (rst_n),
      .reset_n(divided_reset_n)
  );

  // lock indicator
  logic [2:0] lock_ind_pipe;
  logic       lock_ind_held;
  logic       lock_ind_dropped;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) lock_ind_pipe <= '0;
    else lock_ind_pipe <= {lock_ind_pipe[1:0], lock_ind};

  assign lock_ind_held    = &lock_ind_pipe[2:1];
  assign lock_ind_dropped = ~|lock_ind_pipe[2:1];

  // gate count in the div domain
  // count_clear and final_gate are reference-domain flops read in the div domain. They change
  // only while the divider is held in restart, when div is quiet.
  logic       count_clear;
  logic       final_gate;
  logic [6:0] gate_last;
  logic [6:0] gate_count;
  logic       gate_reached;
  logic       gate_full;

  assign gate_last = final_gate ? 7'(FINAL_GATE_CYCLES - 1) : 7'(GATE_CYCLES - 1);

  always_ff @(posedge div or posedge count_clear)
    if (count_clear) begin
      gate_count   <= '0;
      gate_reached <= 1'b0;
    end else if (gate_count == gate_last) begin
      gate_reached <= 1'b1;
    end else begin
      gate_count <= gate_count + 1'b1;
    end

  pll_sync gate_sync (
      .clk     (ref_clk),
      .reset_n (reset_n),
      .async_in(gate_reached),
      .sync_out(gate_full)
  );

  // div_q count in its own domain
  logic [COUNT_BITS-1:0] divided_binary;
  logic [COUNT_BITS-1:0] divided_next;
  logic [COUNT_BITS-1:0] divided_gray;

  assign divided_next = divided_binary + 1'b1;

  always_ff @(posedge div_q or negedge divided_reset_n)
    if (!divided_reset_n) begin
      divided_binary <= '0;
      divided_gray   <= '0;
    end else begin
      divided_binary <= divided_next;
      divided_gray   <= divided_next ^ (divided_next >> 1);
    end

  logic [COUNT_BITS-1:0] gray_sync;
  logic [COUNT_BITS-1:0] divided_count;

  pll_sync #(.WIDTH(COUNT_BITS)) count_sync (
      .clk     (ref_clk),
      .reset_n (reset_n),
      .async_in(divided_gray),
      .sync_out(gray_sync)
  );

  always_comb
    for (int i = 0; i < COUNT_BITS; i++) divided_count[i] = ^(gray_sync >> i);

  // reference watchdog on div_q
  logic       ref_toggle;
  logic       ref_toggle_sync;
  logic       ref_toggle_last;
  logic [2:0] quiet_edges;
  logic       ref_stopped;
  logic       ref_stopped_seen;
  logic       stopped_acknowledged;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) ref_toggle <= 1'b0;
    else ref_toggle <= ~ref_toggle;

  pll_sync toggle_sync (
      .clk     (div_q),
      .reset_n (divided_reset_n),
      .async_in(ref_toggle),
      .sync_out(ref_toggle_sync)
  );

  pll_sync acknowledge_sync (
      .clk     (div_q),
      .reset_n (divided_reset_n),
      .async_in(ref_stopped_seen),
      .sync_out(stopped_acknowledged)
  );

  // ref_stopped gates the lock pin, so it is held until the reference domain has seen it and
  // cleared lock_flag, or the pin would pulse on the first returning edges
  always_ff @(posedge div_q or negedge divided_reset_n)
    if (!divided_reset_n) begin
      ref_toggle_last <= 1'b0;
      quiet_edges     <= '0;
      ref_stopped     <= 1'b0;
    end else begin
      ref_toggle_last <= ref_toggle_sync;
      if (ref_toggle_sync != ref_toggle_last) begin
        quiet_edges <= '0;
        if (stopped_acknowledged) ref_stopped <= 1'b0;
      end else if (quiet_edges != 3'(WATCHDOG_EDGES - 1)) begin
        quiet_edges <= quiet_edges + 1'b1;
      end else begin
        ref_stopped <= 1'b1;
      end
    end

  logic ref_stopped_sync;
  logic outage;

  pll_sync stopped_sync (
      .clk     (ref_clk),
      .reset_n (reset_n),
      .async_in(ref_stopped),
      .sync_out(ref_stopped_sync)
  );

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) ref_stopped_seen <= 1'b0;
    else ref_stopped_seen <= ref_stopped_sync;

  assign outage = ref_stopped_sync & ~ref_stopped_seen;

  // sequencer state
  state_t                state;
  logic [7:0]            timer;
  logic [7:0]            timeout;
  logic [5:0]            band_code;
  logic                  band_below;
  logic                  pair_above;
  logic [5:0]            search_base;
  logic [5:0]            search_bit;
  logic                  search_walk;
  logic                  walk_up;
  logic [1:0]            walk_steps;
  logic [3:0]            retries;
  logic [2:0]            mismatches;
  logic                  lock_flag;
  logic                  precharge;
  logic [COUNT_BITS-1:0] window_start;
  logic [COUNT_BITS-1:0] window_count;
  logic [7:0]            settle_length;
  logic [7:0]            window_length;

  assign settle_length = 8'd16 << settle_select;
  assign window_length = 8'd16 << window_select;
  assign window_count  = divided_count - window_start;

  // events
  logic in_hold;
  logic handover;
  logic window_end;
  logic window_match;
  logic failure;

  assign in_hold      = state == STATE_SETTLE || state == STATE_WATCH;
  assign handover     = state == STATE_ACQUIRE && timeout >= 8'(ACQUIRE_MINIMUM - 1) && lock_ind_held;
  assign window_end   = state == STATE_WATCH && timer == '0;
  assign window_match = window_count == COUNT_BITS'(window_length);

  assign failure = (state == STATE_ACQUIRE && !handover && timeout == 8'(TIMEOUT_CYCLES - 1))
      || (in_hold && (lock_ind_dropped || outage))
      || (window_end && !window_match && (lock_flag || mismatches == 3'(MISMATCH_LIMIT - 1)))
      || ((state == STATE_SEARCH || state == STATE_ACQUIRE) && outage);

  // search decision
  logic [7:0] close_slot;
  logic       decide;
  logic       last_bit;
  logic       slow;
  logic [5:0] binary_base;
  logic       walk_direction;
  logic       search_done;
  logic       walk_fallback;
  logic [5:0] search_result;
  logic [5:0] next_trial;
  logic       search_end;
  logic [5:0] found_band;

  assign close_slot     = final_gate ? FINAL_CLOSE_SLOT : CLOSE_SLOT;
  assign decide         = state == STATE_SEARCH && timer == close_slot + 8'd3;
  assign last_bit       = search_bit == 6'b000001;
  assign slow           = ~gate_full;
  assign binary_base    = slow ? band_code : search_base;
  assign walk_direction = walk_steps == '0 ? slow : walk_up;

  // With search_half high a gate on code c runs near the midpoint of c - 1 and c, only as close as
  // the half step matches the local band step, and a short gate can call a slow ring fast. The
  // final gates run 64 cycles on each of two neighbouring codes with search_half low, so that they
  // compare the target with the true midpoint, first above the result and then below it.
  assign search_end = final_gate && (!pair_above || slow || band_code == 6'd1);
  assign found_band = slow ? band_code : band_code - 1'b1;

  always_comb begin
    search_done   = 1'b0;
    walk_fallback = 1'b0;
    search_result = band_code;
    next_trial    = band_code;

    if (!search_walk) begin
      search_result = binary_base;
      next_trial    = binary_base | (search_bit >> 1);
      search_done   = last_bit;
    end else if (walk_steps != '0 && slow != walk_up) begin
      search_done   = 1'b1;
      search_result = walk_up ? band_code - 1'b1 : band_code;
    end else if (walk_direction ? band_code == 6'd63 : band_code == 6'd0) begin
      search_done = 1'b1;
    end else if (walk_steps == 2'(WALK_LIMIT)) begin
      walk_fallback = 1'b1;
      next_trial    = BAND_START;
    end else begin
      next_trial = walk_direction ? band_code + 1'b1 : band_code - 1'b1;
    end
  end

  // sequencer
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      state            <= STATE_PRECHARGE;
      timer            <= 8'(PRECHARGE_CYCLES - 1);
      timeout          <= '0;
      band_code        <= BAND_START;
      band_below       <= 1'b0;
      pair_above       <= 1'b0;
      search_half      <= 1'b0;
      search_base      <= '0;
      search_bit       <= 6'b100000;
      search_walk      <= 1'b0;
      walk_up          <= 1'b0;
      walk_steps       <= '0;
      retries          <= '0;
      mismatches       <= '0;
      lock_flag        <= 1'b0;
      precharge        <= 1'b1;
      restart          <= 1'b1;
      count_clear      <= 1'b1;
      final_gate       <= 1'b0;
      en_strong        <= 1'b0;
      en_weak          <= 1'b0;
      hold             <= 1'b0;
      window_start     <= '0;
      search_failed    <= 1'b0;
      acquire_failed   <= 1'b0;
      lock_lost_toggle <= 1'b0;
    end else if (!enable || soft_reset || search_request || state == STATE_IDLE) begin
      if (enable) state <= STATE_PRECHARGE;
      else state <= STATE_IDLE;
      timer          <= 8'(PRECHARGE_CYCLES - 1);
      search_walk    <= 1'b0;
      retries        <= '0;
      lock_flag      <= 1'b0;
      precharge      <= 1'b1;
      restart        <= 1'b1;
      count_clear    <= 1'b1;
      final_gate     <= 1'b0;
      band_below     <= 1'b0;
      search_half    <= 1'b0;
      en_strong      <= 1'b0;
      en_weak        <= 1'b0;
      hold           <= 1'b0;
      search_failed  <= 1'b0;
      acquire_failed <= 1'b0;
      if (soft_reset) band_code <= BAND_START;
    end else if (failure) begin
      if (lock_flag) lock_lost_toggle <= ~lock_lost_toggle;
      lock_flag   <= 1'b0;
      precharge   <= 1'b1;
      restart     <= 1'b1;
      count_clear <= 1'b1;
      final_gate  <= 1'b0;
      band_below  <= 1'b0;
      search_half <= 1'b0;
      en_strong   <= 1'b0;
      en_weak     <= 1'b0;
      hold        <= 1'b0;
      timer       <= 8'(PRECHARGE_CYCLES - 1);
      search_walk <= state != STATE_SEARCH && !search_failed;
      if (retries >= retry_limit) begin
        state          <= STATE_STOPPED;
        acquire_failed <= 1'b1;
      end else begin
        state   <= STATE_PRECHARGE;
        retries <= retries + 1'b1;
      end
    end else begin
      case (state)
        // an overridden band skips precharge and search to keep a preset control voltage
        STATE_PRECHARGE:
          if (band_override) begin
            state     <= STATE_ACQUIRE;
            band_code <= band_value;
            restart   <= 1'b0;
            precharge <= 1'b0;
            timeout   <= '0;
          end else if (timer == '0) begin
            state       <= STATE_SEARCH;
            search_half <= 1'b1;
            walk_steps  <= '0;
            if (!search_walk) begin
              band_code   <= BAND_START;
              search_base <= '0;
              search_bit  <= 6'b100000;
            end
          end else begin
            timer <= timer - 1'b1;
          end

        // gates and decisions
        STATE_SEARCH:
          if (timer == RELEASE_SLOT) begin
            restart     <= 1'b0;
            count_clear <= 1'b0;
            timer       <= timer + 1'b1;
          end else if (timer == close_slot) begin
            restart <= 1'b1;
            timer   <= timer + 1'b1;
          end else if (final_gate && timer == SPLIT_SLOT) begin
            // upper code of the pair, changed while the divider counts
            band_below <= 1'b0;
            timer      <= timer + 1'b1;
          end else if (decide) begin
            count_clear <= 1'b1;
            timer       <= '0;
            if (search_end) begin
              state         <= STATE_ACQUIRE;
              band_code     <= found_band;
              final_gate    <= 1'b0;
              search_failed <= found_band == 6'd0 || found_band == 6'd63;
              restart       <= 1'b0;
              precharge     <= 1'b0;
              timeout       <= '0;
            end else if (final_gate) begin
              band_code  <= band_code - 1'b1;
              band_below <= 1'b1;
              pair_above <= 1'b0;
            end else if (search_done) begin
              band_code   <= search_result == 6'd63 ? search_result : search_result + 1'b1;
              band_below  <= 1'b1;
              pair_above  <= search_result != 6'd63;
              final_gate  <= 1'b1;
              search_half <= 1'b0;
            end else begin
              band_code   <= next_trial;
              search_base <= binary_base;
              search_bit  <= search_bit >> 1;
              if (walk_steps == '0) walk_up <= slow;
              walk_steps <= walk_steps + 1'b1;
              if (walk_fallback) begin
                search_walk <= 1'b0;
                search_base <= '0;
                search_bit  <= 6'b100000;
              end
            end
          end else begin
            timer <= timer + 1'b1;
          end

        // The PFD's up stays high while the divider is held, so the strong pump is enabled
        // one cycle after the release to avoid pumping a whole reference period.
        STATE_ACQUIRE:
          if (handover) begin
            state      <= STATE_SETTLE;
            timer      <= settle_length - 1'b1;
            en_strong  <= 1'b0;
            en_weak    <= 1'b1;
            hold       <= 1'b1;
            mismatches <= '0;
          end else begin
            en_strong <= 1'b1;
            timeout   <= timeout + 1'b1;
          end

        STATE_SETTLE:
          if (timer == '0) begin
            state        <= STATE_WATCH;
            timer        <= window_length - 1'b1;
            window_start <= divided_count;
          end else begin
            timer <= timer - 1'b1;
          end

        STATE_WATCH:
          if (window_end) begin
            timer        <= window_length - 1'b1;
            window_start <= divided_count;
            if (window_match) begin
              lock_flag <= 1'b1;
              retries   <= '0;
            end else begin
              mismatches <= mismatches + 1'b1;
            end
          end else begin
            timer <= timer - 1'b1;
          end

        default: ;
      endcase
    end

  // duty trim, one phase at a time
  logic [3:0] dcomp_sync;
  logic       trim_active;
  logic       trim_done;
  logic [1:0] trim_phase;
  logic [4:0] trim_base;
  logic [4:0] trim_bit;
  logic [4:0] trim_timer;
  logic [4:0] trim_trial;
  logic [4:0] trim_kept;

  pll_sync #(.WIDTH(4)) dcomp_synchroniser (
      .clk     (ref_clk),
      .reset_n (reset_n),
      .async_in(dcomp),
      .sync_out(dcomp_sync)
  );

  // dcomp high means the phase's duty is above half, and a higher code raises the duty
  assign trim_trial = trim_base | trim_bit;
  assign trim_kept  = dcomp_sync[trim_phase] ? trim_base : trim_trial;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      trim_active <= 1'b0;
      trim_done   <= 1'b0;
      trim_phase  <= '0;
      trim_base   <= '0;
      trim_bit    <= 5'b10000;
      trim_timer  <= '0;
      trim_failed <= 1'b0;
      trim_found  <= {4{TRIM_START}};
      dd_clk      <= 1'b0;
    end else if (state != STATE_WATCH || soft_reset || search_request || !enable) begin
      trim_active <= 1'b0;
      trim_done   <= 1'b0;
      dd_clk      <= 1'b0;
      if (soft_reset) trim_found <= {4{TRIM_START}};
    end else if (!trim_active) begin
      if (lock_flag && !trim_done && !skip_trim && !trim_override) begin
        trim_active <= 1'b1;
        trim_phase  <= '0;
        trim_base   <= '0;
        trim_bit    <= 5'b10000;
        trim_timer  <= '0;
        trim_failed <= 1'b0;
      end
    end else if (trim_timer == 5'(TRIM_SETTLE + 3)) begin
      trim_timer <= '0;
      if (trim_bit[0]) begin
        trim_found[trim_phase] <= trim_kept;
        if (trim_kept == 5'd0 || trim_kept == 5'd31) trim_failed <= 1'b1;
        trim_base <= '0;
        trim_bit  <= 5'b10000;
        if (trim_phase == 2'd3) begin
          trim_active <= 1'b0;
          trim_done   <= 1'b1;
        end
        trim_phase <= trim_phase + 1'b1;
      end else begin
        trim_base <= trim_kept;
        trim_bit  <= trim_bit >> 1;
      end
    end else begin
      trim_timer <= trim_timer + 1'b1;
      dd_clk     <= trim_timer == 5'(TRIM_SETTLE - 1);
    end

  // trim outputs
  logic [3:0][4:0] trim_out;

  always_comb
    for (int p = 0; p < 4; p++)
      if (trim_override) trim_out[p] = trim_value[p];
      else if (trim_active && trim_phase == 2'(p)) trim_out[p] = trim_trial;
      else trim_out[p] = trim_found[p];

  assign trim0 = trim_out[0];
  assign trim1 = trim_out[1];
  assign trim2 = trim_out[2];
  assign trim3 = trim_out[3];

  // outputs
  // hold pump code: Iw = 2.5 uA x (4 + icp) scaled as 1 / N, because Kvco grows as f^2 at the band each N
  // locks in, so the loop gain Iw Kvco / N stays flat only if Iw falls with N: codes 5, 4, 4, 3, 3 for
  // N = 14 to 18 give Iw N within 297.5 to 320 uA (one code step is 2.5 uA)
  logic [2:0] icp_follow;

  assign icp_follow = (ndiv <= 5'd10) ? 3'd7 : (ndiv >= 5'd24) ? 3'd0 : 3'((5'd24 - ndiv) >> 1);

  assign band = band_override ? band_value : band_code - 6'(band_below);
  assign pre  = precharge & ~band_override;
  assign n    = ndiv;
  assign icp  = icp_override ? icp_value : icp_follow;
  assign lock = lock_flag & ~ref_stopped;

endmodule
