`timescale 1ps/1fs

// Reset that asserts at once and releases on the second clock edge
module hundel_reset_sync (
  input  logic clk,
  input  logic rstb,
  output logic reset_n
);

  logic meta;

  always_ff @(posedge clk or negedge rstb)
    if (!rstb) begin
      meta    <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      meta    <= 1'b1;
      reset_n <= meta;
    end

endmodule
