module pll_ctrl #(
    parameter int SETTLE = 16,
    parameter int WINDOW = 16
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       div,
    input  logic       div_q,
    input  logic       lock_ind,
    input  logic [3:0] dcomp,
    input  logic       band_override,
    input  logic [5:0] band_value,
    input  logic [4:0] ndiv,
    output logic [5:0] band,
    output logic [4:0] n,
    output logic       restart,
    output logic       pre,
    output logic       en_strong,
    output logic       en_weak,
    output logic [2:0] icp,
    output logic       lock,
    output logic       hold,
    output logic       dd_clk
);

  localparam int PRECHARGE_CYCLES = 32;
  localparam int ACQUIRE_CYCLES = 16;
  localparam logic [5:0] BAND_START = 6'd32;
  localparam logic [2:0] ICP_HOLD = 3'd4;

  localparam int TIMER_SPAN = PRECHARGE_CYCLES > SETTLE
      ? (PRECHARGE_CYCLES > WINDOW ? PRECHARGE_CYCLES : WINDOW)
      : (SETTLE > WINDOW ? SETTLE : WINDOW);
  localparam int ACQUIRE_SPAN = ACQUIRE_CYCLES > TIMER_SPAN ? ACQUIRE_CYCLES : TIMER_SPAN;
  localparam int TIMER_BITS = $clog2(ACQUIRE_SPAN);
  localparam logic [TIMER_BITS-1:0] PRECHARGE_LOAD = TIMER_BITS'(PRECHARGE_CYCLES - 1);
  localparam logic [TIMER_BITS-1:0] ACQUIRE_LOAD = TIMER_BITS'(ACQUIRE_CYCLES - 1);
  localparam logic [TIMER_BITS-1:0] SETTLE_LOAD = TIMER_BITS'(SETTLE - 1);
  localparam logic [TIMER_BITS-1:0] WINDOW_LOAD = TIMER_BITS'(WINDOW - 1);

  // the count wraps, so it is sized for a div_q of up to 8x the reference rate to avoid aliasing
  localparam int COUNT_BITS = $clog2(8 * WINDOW + 1);
  localparam logic [COUNT_BITS-1:0] WINDOW_COUNT = COUNT_BITS'(WINDOW);

  typedef enum logic [1:0] {
    STATE_PRECHARGE,
    STATE_ACQUIRE,
    STATE_SETTLE,
    STATE_WATCH
  } state_t;

  // reset synchronisers
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_pipe <= '0;
    else reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  logic [1:0] divided_reset_pipe;
  logic       divided_reset_n;

  always_ff @(posedge div_q or negedge rst_n)
    if (!rst_n) divided_reset_pipe <= '0;
    else divided_reset_pipe <= {divided_reset_pipe[0], 1'b1};

  assign divided_reset_n = divided_reset_pipe[1];

  // lock indicator
  logic [2:0] lock_ind_pipe;
  logic       lock_ind_held;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) lock_ind_pipe <= '0;
    else lock_ind_pipe <= {lock_ind_pipe[1:0], lock_ind};

  assign lock_ind_held = &lock_ind_pipe[2:1];

  // div_q edge count in its own domain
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

  // count crossing into the reference domain
  logic [COUNT_BITS-1:0] gray_meta;
  logic [COUNT_BITS-1:0] gray_sync;
  logic [COUNT_BITS-1:0] divided_count;
  logic [COUNT_BITS-1:0] window_start;
  logic [COUNT_BITS-1:0] window_count;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= divided_gray;
      gray_sync <= gray_meta;
    end

  always_comb
    for (int i = 0; i < COUNT_BITS; i++) divided_count[i] = ^(gray_sync >> i);

  assign window_count = divided_count - window_start;

  // sequencer
  state_t                state;
  logic [TIMER_BITS-1:0] timer;
  logic [5:0]            band_found;
  logic                  precharge;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      state        <= STATE_PRECHARGE;
      timer        <= PRECHARGE_LOAD;
      band_found   <= BAND_START;
      restart      <= 1'b1;
      precharge    <= 1'b1;
      en_strong    <= 1'b0;
      en_weak      <= 1'b0;
      hold         <= 1'b0;
      lock         <= 1'b0;
      window_start <= '0;
    end else begin
      case (state)
        STATE_PRECHARGE: begin
          if (band_override) band_found <= band_value;
          if (band_override || timer == '0) begin
            state     <= STATE_ACQUIRE;
            restart   <= 1'b0;
            precharge <= 1'b0;
            en_strong <= 1'b1;
            timer     <= ACQUIRE_LOAD;
          end else begin
            timer <= timer - 1'b1;
          end
        end

        // An idle PFD reads as locked, so lock_ind is trusted only after its average has had
        // ACQUIRE_CYCLES to follow the pump pulses.
        STATE_ACQUIRE:
          if (timer != '0) begin
            timer <= timer - 1'b1;
          end else if (lock_ind_held) begin
            state     <= STATE_SETTLE;
            timer     <= SETTLE_LOAD;
            en_strong <= 1'b0;
            en_weak   <= 1'b1;
            hold      <= 1'b1;
          end

        STATE_SETTLE:
          if (timer == '0) begin
            state        <= STATE_WATCH;
            timer        <= WINDOW_LOAD;
            window_start <= divided_count;
          end else begin
            timer <= timer - 1'b1;
          end

        STATE_WATCH:
          if (timer == '0) begin
            timer        <= WINDOW_LOAD;
            window_start <= divided_count;
            lock         <= window_count == WINDOW_COUNT;
          end else begin
            timer <= timer - 1'b1;
          end
      endcase
    end

  // An overridden band reaches the ring from reset and the filter is not precharged, so a
  // preset control voltage is kept into acquisition.
  assign band   = band_override ? band_value : band_found;
  assign pre    = precharge & ~band_override;

  assign n      = ndiv;
  assign icp    = ICP_HOLD;
  assign dd_clk = 1'b0;

endmodule
