`timescale 1ps/1fs

// Reset test of hundel_ctrl: unknown inputs during reset, known outputs after it
module reset_tb;

  localparam int TRIALS         = 6;
  localparam int CYCLES_AFTER   = 300;
  localparam int HALF_PERIOD_PS = 3333;

  logic       ck4, rstb;
  logic       vlo, vhi, long_flag, short_flag;
  logic [7:0] ph;
  logic [1:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_write;

  logic [7:0] reg_rdata;
  logic [1:0] band;
  logic       en, pre, lock, fail, acq;

  hundel_ctrl dut (.*);

  // outputs by name, one bit each
  localparam int OUTPUTS = 15;
  logic [OUTPUTS-1:0] outputs;
  assign outputs = {acq, reg_rdata, band, en, pre, lock, fail};

  function automatic string output_name(int bit_index);
    if (bit_index == 14) return "acq";
    if (bit_index >= 6) return $sformatf("reg_rdata[%0d]", bit_index - 6);
    case (bit_index)
      5: return "band[1]";
      4: return "band[0]";
      3: return "en";
      2: return "pre";
      1: return "lock";
      default: return "fail";
    endcase
  endfunction

  integer             seed = 20261;
  logic [OUTPUTS-1:0] unknown = '0;
  int                 samples = 0;

  // inputs
  task automatic unknown_inputs();
    {vlo, vhi, long_flag, short_flag} = 'x;
    ph        = 'x;
    reg_addr  = 'x;
    reg_wdata = 'x;
    reg_write = 1'bx;
  endtask

  task automatic random_inputs();
    {vlo, vhi, long_flag, short_flag} = 4'($random(seed));
    ph        = 8'($random(seed));
    reg_addr  = 2'($random(seed));
    reg_wdata = 8'($random(seed));
    reg_write = 1'($random(seed));
  endtask

  task automatic sample_outputs();
    samples++;
    for (int i = 0; i < OUTPUTS; i++)
      if ($isunknown(outputs[i])) unknown[i] = 1'b1;
  endtask

  // One trial: reset with unknown or random inputs and CK4 still at a given level, a
  // release at a random point, then random inputs with the outputs sampled at both edges.
  task automatic trial(input int number, input bit random_during_reset, input logic still_level);
    ck4  = still_level;
    rstb = 1'bx;
    if (random_during_reset) random_inputs(); else unknown_inputs();
    #(1000);
    rstb = 1'b0;
    repeat (20) begin
      #(HALF_PERIOD_PS);
      if (random_during_reset) random_inputs(); else unknown_inputs();
    end
    #(1 + ($random(seed) & 32'h3ff));
    rstb = 1'b1;
    random_inputs();
    #(HALF_PERIOD_PS);
    sample_outputs();

    repeat (2 * CYCLES_AFTER) begin
      ck4 = ~ck4;
      #(HALF_PERIOD_PS / 2);
      random_inputs();
      #(HALF_PERIOD_PS - HALF_PERIOD_PS / 2);
      sample_outputs();
    end
    $display("reset_tb: trial %0d random=%0d still=%b", number, random_during_reset, still_level);
  endtask

  initial begin
    for (int number = 0; number < TRIALS; number++)
      trial(number, number % 2, number >= TRIALS / 2 ? 1'b1 : 1'b0);

    for (int i = 0; i < OUTPUTS; i++)
      if (unknown[i]) $display("reset_tb: unknown %s", output_name(i));
    $display("reset_tb: samples = %0d", samples);
    $display("reset_tb: unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
