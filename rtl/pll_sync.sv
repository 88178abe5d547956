module pll_sync #(
    parameter int               WIDTH       = 1,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic [WIDTH-1:0] async_in,
    output logic [WIDTH-1:0] sync_out
);

  // every bit is synchronised on its own, so only independent bits or gray codes may share one
  logic [WIDTH-1:0] meta;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      meta     <= RESET_VALUE;
      sync_out <= RESET_VALUE;
    end else begin
      meta     <= async_in;
      sync_out <= meta;
    end

endmodule
