`timescale 1ps/1fs

// Testbench of the model. By default it runs one open band: PRE, then a release into a fixed
// band, with every edge time printed and vwin on its acquire window (+keep_window for the keep
// window). With +search the logic drives the band, PRE, EN and ACQ, and the run prints the
// outcome of its band search.
module hundel_model_tb;
  logic ckin = 0, rstb = 0, en_set = 0, pre_set = 1, acq_set = 1;
  logic [1:0] band, band_set;
  logic en, pre, acq;
  logic [7:0] ph, reg_rdata;
  logic fb, long_flag, short_flag, vlo, vhi, ck4;
  logic [1:0] search_band;
  logic search_en, search_pre, search_acq, lock, fail;
  logic search_rstb = 1;
  bit search;

  hundel_model dut (.ckin, .rstb(search ? search_rstb : rstb), .band, .en, .pre, .acq, .ph, .fb,
                    .long_flag, .short_flag, .vlo, .vhi, .ck4);

  hundel_ctrl ctrl (.ck4, .rstb(search_rstb), .vlo, .vhi, .long_flag, .short_flag, .ph,
                    .reg_addr(2'd0), .reg_wdata(8'd0), .reg_write(1'b0), .reg_rdata,
                    .band(search_band), .en(search_en), .pre(search_pre), .lock, .fail,
                    .acq(search_acq));

  assign band = search ? search_band : band_set;
  assign en   = search ? search_en : en_set;
  assign pre  = search ? search_pre : pre_set;
  assign acq  = search ? search_acq : acq_set;

  real frequency_mhz = 600.0, precharge_ns = 80.0, step_ps = 0.0;
  int  band_code = 0, phase = 0, cycles = 100, step_cycle = -1;
  realtime period, release_time, first_edge;
  bit locked_start;

  initial begin
    search = $test$plusargs("search");
    void'($value$plusargs("freq_mhz=%f", frequency_mhz));
    void'($value$plusargs("band=%d", band_code));
    void'($value$plusargs("phase=%d", phase));
    void'($value$plusargs("precharge_ns=%f", precharge_ns));
    if (!$value$plusargs("cycles=%d", cycles) && search) cycles = 4000;
    void'($value$plusargs("step_ps=%f", step_ps));
    void'($value$plusargs("step_cycle=%d", step_cycle));
    locked_start = $test$plusargs("armed");
    if ($test$plusargs("keep_window")) acq_set = 0;
    if (frequency_mhz <= 0 || band_code < 0 || band_code > 3 || phase < 0 || phase > 7 || cycles < 1)
      $fatal(1, "hundel_model_tb: bad plusarg");

    period = 1e6 / frequency_mhz;
    band_set = band_code[1:0];
    first_edge = period / 4;

    // a locked start has EN high and the detector armed from time zero
    if (search) begin
      release_time = 0;
    end else if (locked_start) begin
      release_time = 0;
      pre_set = 0;
      en_set = 1;
    end else begin
      release_time = first_edge + period * ($ceil(1e3 * precharge_ns / period - 1e-6) + phase / 8.0);
    end
    if (!search) begin
      $display("period %0.4f", period);
      $display("release %0.4f", release_time);
    end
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

  // open band: release, run, stop
  initial begin
    #0;
    if (!search) begin
      if (!locked_start) begin
        #(release_time);
        pre_set = 0;
        en_set = 1;
      end
      #(cycles * period + period / 2);
      $finish;
    end
  end

  // search: the logic's flops start at zero, so the clock runs before RSTB falls to give
  // reset an edge
  bit locked_once = 0;

  always @(posedge lock) locked_once = 1;

  initial begin
    #0;
    if (search) begin
      #(32 * period) search_rstb = 0;
      #(8 * period) search_rstb = 1;
      #(8 * period);
      fork
        wait (fail);
        #(cycles * period);
      join_any
      #(4 * period);
      $display("search %0d %0d %0d", fail, locked_once, search_band);
      $finish;
    end
  end

  // records
  int cycle = 0;

  always @(posedge ph[0]) if (!search) $display("ph0 %0.4f", $realtime);
  always @(posedge fb) if (!search) $display("fb %0.4f", $realtime);
  always @(posedge ckin) begin
    if (!search && $realtime >= release_time)
      $display("cycle %0d %0.4f %0.6f %0d %0d %0d %0d", cycle, $realtime, dut.vctrl,
               vlo, vhi, long_flag, short_flag);
    cycle++;
  end
endmodule
