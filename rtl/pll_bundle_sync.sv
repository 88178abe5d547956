module pll_bundle_sync #(
    parameter int               WIDTH       = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             source_clk,
    input  logic             source_reset_n,
    input  logic [WIDTH-1:0] source_data,
    output logic             source_taken,
    output logic             source_waiting,

    input  logic             target_clk,
    input  logic             target_reset_n,
    output logic [WIDTH-1:0] target_data,
    output logic             target_fresh
);

  // The bundle is held still from the request toggle until the acknowledge returns, so the
  // target reads it whole. Its path delay must stay under two target clock periods.
  logic             request;
  logic             acknowledge;
  logic             request_sync;
  logic             acknowledge_sync;
  logic [WIDTH-1:0] held;

  // source side
  pll_sync acknowledge_synchroniser (
      .clk     (source_clk),
      .reset_n (source_reset_n),
      .async_in(acknowledge),
      .sync_out(acknowledge_sync)
  );

  assign source_taken   = request == acknowledge_sync;
  assign source_waiting = ~source_taken;

  always_ff @(posedge source_clk or negedge source_reset_n)
    if (!source_reset_n) begin
      request <= 1'b0;
      held    <= RESET_VALUE;
    end else if (source_taken) begin
      request <= ~request;
      held    <= source_data;
    end

  // target side
  pll_sync request_synchroniser (
      .clk     (target_clk),
      .reset_n (target_reset_n),
      .async_in(request),
      .sync_out(request_sync)
  );

  always_ff @(posedge target_clk or negedge target_reset_n)
    if (!target_reset_n) begin
      acknowledge  <= 1'b0;
      target_data  <= RESET_VALUE;
      target_fresh <= 1'b0;
    end else begin
      target_fresh <= request_sync != acknowledge;
      if (request_sync != acknowledge) begin
        acknowledge <= ~acknowledge;
        target_data <= held;
      end
    end

endmodule
