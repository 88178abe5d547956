module pll_sync #(
    parameter int               WIDTH       = 1,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic [WIDTH-1:0] async_in,
    output logic [WIDTH-1:0] sync_out
);

  // each bit resolves on its own, and only independent bits or a gray code may share one instance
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
