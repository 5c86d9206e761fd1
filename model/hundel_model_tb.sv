`timescale 1ps/1fs

// Open-band testbench of the model: PRE, then release into a fixed band, edge times printed
module hundel_model_tb;
  logic ckin = 0, rstb = 0, en = 0, pre = 1;
  logic [1:0] band;
  logic [7:0] ph;
  logic fb, long_flag, short_flag, vlo, vhi, ck4;

  hundel_model dut (.*);

  real frequency_mhz = 600.0, precharge_ns = 80.0, step_ps = 0.0;
  int  band_code = 0, phase = 0, cycles = 100, step_cycle = -1;
  realtime period, release_time, first_edge;
  bit locked_start;

  initial begin
    void'($value$plusargs("freq_mhz=%f", frequency_mhz));
    void'($value$plusargs("band=%d", band_code));
    void'($value$plusargs("phase=%d", phase));
    void'($value$plusargs("precharge_ns=%f", precharge_ns));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("step_ps=%f", step_ps));
    void'($value$plusargs("step_cycle=%d", step_cycle));
    locked_start = $test$plusargs("armed");
    if (frequency_mhz <= 0 || band_code < 0 || band_code > 3 || phase < 0 || phase > 7 || cycles < 1)
      $fatal(1, "hundel_model_tb: bad plusarg");

    period = 1e6 / frequency_mhz;
    band = band_code[1:0];
    first_edge = period / 4;

    // a locked start has EN high and the detector armed from time zero
    if (locked_start) begin
      release_time = 0;
      pre = 0;
      en = 1;
    end else begin
      release_time = first_edge + period * ($ceil(1e3 * precharge_ns / period - 1e-6) + phase / 8.0);
    end
    $display("period %0.4f", period);
    $display("release %0.4f", release_time);
  end

  // reference, with an optional phase step from one cycle on
  initial begin
    realtime edge_time;
    #0;
    for (int k = 0; ; k++) begin
      edge_time = first_edge + k * period / 2;
      if (step_cycle >= 0 && k >= 2 * step_cycle) edge_time += step_ps;
      #(edge_time - $realtime);
      ckin = !ckin;
    end
  end

  initial begin
    #(first_edge + 4 * period);
    rstb = 1;
  end

  initial begin
    #0;
    if (!locked_start) begin
      #(release_time);
      pre = 0;
      en = 1;
    end
    #(cycles * period + period / 2);
    $finish;
  end

  // records
  int cycle = 0;

  always @(posedge ph[0]) $display("ph0 %0.4f", $realtime);
  always @(posedge fb) $display("fb %0.4f", $realtime);
  always @(posedge ckin) begin
    if ($realtime >= release_time)
      $display("cycle %0d %0.4f %0.6f %0d %0d %0d %0d", cycle, $realtime, dut.vctrl,
               vlo, vhi, long_flag, short_flag);
    cycle++;
  end
endmodule
