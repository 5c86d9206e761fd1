`timescale 1ps/1fs

// Band search of the logic around the model at one reference frequency
module hundel_search_tb;
  logic ckin = 0, rstb = 1;
  logic [1:0] band;
  logic en, pre, lock, fail;
  logic [7:0] ph, reg_rdata;
  logic fb, long_flag, short_flag, vlo, vhi, ck4;

  hundel_model model (.ckin, .rstb, .band, .en, .pre, .ph, .fb, .long_flag, .short_flag,
                      .vlo, .vhi, .ck4);

  hundel_ctrl ctrl (.ck4, .rstb, .vlo, .vhi, .long_flag, .short_flag, .ph,
                    .reg_addr(2'd0), .reg_wdata(8'd0), .reg_write(1'b0), .reg_rdata,
                    .band, .en, .pre, .lock, .fail);

  real frequency_mhz = 600.0;
  int  cycles = 4000;
  realtime period;
  bit  locked_once = 0;

  initial begin
    if (!$value$plusargs("freq_mhz=%f", frequency_mhz) || frequency_mhz <= 0)
      $fatal(1, "hundel_search_tb: give +freq_mhz=F");
    void'($value$plusargs("cycles=%d", cycles));
    period = 1e6 / frequency_mhz;
  end

  always begin
    #0;
    #(period / 2) ckin = !ckin;
  end

  // the flops start at zero, so the clock runs before RSTB is asserted to give reset an edge
  initial begin
    #(32 * period) rstb = 0;
    #(8 * period) rstb = 1;
  end

  always @(posedge lock) locked_once = 1;

  initial begin
    #(48 * period);
    fork
      wait (fail);
      #(cycles * period);
    join_any
    #(4 * period);
    $display("search %0d %0d %0d", fail, locked_once, band);
    $finish;
  end
endmodule
