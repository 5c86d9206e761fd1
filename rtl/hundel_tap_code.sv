`timescale 1ps/1fs

// Tap code check on the synchronised phases PH7..PH0.
// A line locked at one period shows one cyclic run of three to five ones wherever the
// phases are sampled. A line at two periods shows two runs, which we flag as harmonic.
module hundel_tap_code (
  input  logic [7:0] ph,
  output logic       valid,
  output logic       harmonic
);

  logic [7:0] run_start;
  logic [3:0] runs;
  logic [3:0] ones;

  // a run starts where a one follows a zero, PH7 wrapping round to PH0
  assign run_start = ph & ~{ph[6:0], ph[7]};

  always_comb begin
    runs = '0;
    ones = '0;
    for (int i = 0; i < 8; i++) begin
      runs = runs + 4'(run_start[i]);
      ones = ones + 4'(ph[i]);
    end
  end

  assign valid    = (runs == 4'd1) && (ones >= 4'd3) && (ones <= 4'd5);
  assign harmonic = (runs >= 4'd2);

endmodule
