`timescale 1ps/1fs

// Self-checking bench of hundel_ctrl with its loop closed around the real-number model.
// One run is one case, chosen by +kind= (lock, range, step, sweep, harmonic, drift, flicker).
// The monitors below judge every case in the same way, and the case code adds its own
// expectations.
module logic_tb;

  localparam logic [1:0] ADDR_CONTROL = 2'd0;
  localparam logic [1:0] ADDR_STATUS  = 2'd1;
  localparam int         STATUS_DRIFT = 6;

  // loop
  logic       ckin = 1'b0, rstb = 1'b1;
  logic [1:0] band;
  logic       en, pre, acq, lock, fail;
  logic [7:0] ph;
  logic       fb, long_flag, short_flag, vlo, vhi, ck4;
  logic [1:0] reg_addr = ADDR_STATUS;
  logic [7:0] reg_wdata = '0;
  logic       reg_write = 1'b0;
  logic [7:0] reg_rdata;

  // a flicker case lays a one-cycle VHI over the model's flag on its way to the logic
  logic vhi_flicker = 1'b0, vhi_seen;
  assign vhi_seen = vhi | vhi_flicker;

  hundel_model model (.*);
  hundel_ctrl  ctrl (.vhi(vhi_seen), .*);

  // case settings
  localparam real ERROR_LIMIT_PS    = 40.0;
  localparam int  SETTLE_CYCLES     = 32;    // reference cycles allowed after a step or a release
  localparam int  ACQUIRE_CYCLES    = 1200;  // reference cycles from reset or step to LOCK or FAIL
  localparam int  HOLD_CYCLES       = 256;
  localparam int  SWEEP_STEP_CYCLES = 64;
  localparam real SWEEP_RATIO       = 1.02;
  localparam real PRE_SETTLED_V     = 0.02;
  // VCTRL may sit outside the keep window with LOCK still high for as long as the logic takes to
  // see it. In lock vwin reads the keep window at five edges of every eight, so the worst case is
  // a crossing just after the last of those: four edges to the next keep decision, one more for
  // the second bad one, two synchroniser flops and the LOCK register, eight CK4 cycles in all,
  // and one more for where the crossing falls in its CK4 cycle.
  localparam int  LOSS_LATENCY_CYCLES = 36;
  // drift of the line's delay after lock, per reference cycle, and the longest ramp
  localparam real DRIFT_RATE          = 2e-4;
  localparam int  DRIFT_LIMIT_CYCLES  = 8000;

  string case_name = "unnamed", kind = "lock";
  real   f1_mhz = 0.0, f2_mhz = 0.0;
  int    forced_band = 0, avoid_band = -1;
  string direction = "", extent = "";
  real   harmonic_vctrl_v = 0.0;
  real   pre_tau_ns = 0.0, vlo_trip_v = 0.0, vhi_trip_v = 0.0, vlo_acq_v = 0.0, vhi_acq_v = 0.0;
  real   pre_level_v [4];

  // reference
  real period_ps = 0.0;
  int  cycle = 0;

  initial begin
    wait (period_ps > 0.0);
    forever begin
      ckin = 1'b1;
      #(period_ps / 2.0);
      ckin = 1'b0;
      #(period_ps / 2.0);
    end
  end

  always @(posedge ckin) cycle++;

  // check record
  int    checks_failed = 0;
  string first_reason = "";

  function automatic void miss(string reason);
    checks_failed++;
    if (checks_failed == 1) first_reason = reason;
    if (checks_failed <= 5)
      $display("logic_tb: check failed at cycle %0d (%0.1f ns): %s", cycle, $realtime / 1e3, reason);
  endfunction

  // Steps and releases open a settling allowance, during which LOCK may be high while the
  // error is still above the limit. LOCK itself only says that the flags are clear.
  int  step_cycle = -1_000_000, release_cycle = -1_000_000;
  bit  hold = 1'b0;
  real worst_error_ps = 0.0;
  int  settle_cycles_seen = 0;
  bit  settling = 1'b0;

  function automatic bit settled();
    return lock && cycle - step_cycle >= SETTLE_CYCLES && cycle - release_cycle >= SETTLE_CYCLES;
  endfunction

  function automatic void set_frequency(real frequency_mhz);
    period_ps  = 1e6 / frequency_mhz;
    step_cycle = cycle;
    settling   = lock === 1'b1;
  endfunction

  // precharge: long enough, and VCTRL at its level when PRE falls
  realtime pre_rise = 0;
  bit      pre_note_given = 1'b0;

  always @(posedge pre) pre_rise = $realtime;

  // The precharge time is set for the fastest CK4 of the specification, 150 MHz. Above a
  // 600 MHz reference (out-of-range cases only) it shrinks with the clock and is not judged.
  localparam real FASTEST_PERIOD_PS = 1e6 / 600.0;

  always @(negedge pre) begin
    release_cycle = cycle;
    if (period_ps < FASTEST_PERIOD_PS * 0.999) begin
      if (!pre_note_given) $display("logic_tb: note: precharge not judged above 600 MHz");
      pre_note_given = 1'b1;
    end else begin
      if ($realtime - pre_rise < 4.0e3 * pre_tau_ns)
        miss($sformatf("PRE held %0.1f ns, under four time constants (%0.1f ns)",
                       ($realtime - pre_rise) / 1e3, 4.0 * pre_tau_ns));
      if (model.vctrl - pre_level_v[band] > PRE_SETTLED_V || pre_level_v[band] - model.vctrl > PRE_SETTLED_V)
        miss($sformatf("VCTRL %0.3f V at release in band %0d, precharge level %0.3f V",
                       model.vctrl, band, pre_level_v[band]));
    end
  end

  // phase error, FB against the PH0 edge nearest to it
  realtime ph0_rise = 0, fb_rise = 0;
  bit      fb_waiting = 1'b0;
  int      outside_cycles = 0;

  task automatic judge_error(real error_ps);
    real size = error_ps < 0.0 ? -error_ps : error_ps;
    if (settling && size <= ERROR_LIMIT_PS) begin
      settling = 1'b0;
      if (cycle - step_cycle > settle_cycles_seen) settle_cycles_seen = cycle - step_cycle;
    end
    if (!settled()) return;
    if (size > worst_error_ps) worst_error_ps = size;
    if (size > ERROR_LIMIT_PS)
      miss($sformatf("error %0.1f ps with LOCK high at %0.1f MHz", error_ps, 1e6 / period_ps));
  endtask

  always @(posedge ph[0]) begin
    ph0_rise = $realtime;
    if (fb_waiting) begin
      fb_waiting = 1'b0;
      judge_error(fb_rise - ph0_rise);
    end
    if (model.vctrl < vlo_trip_v || model.vctrl > vhi_trip_v) outside_cycles++;
    else outside_cycles = 0;
    if (settled() && outside_cycles > LOSS_LATENCY_CYCLES)
      miss($sformatf("VCTRL %0.3f V outside the window for %0d cycles with LOCK high", model.vctrl, outside_cycles));
  end

  always @(posedge fb) begin
    fb_rise = $realtime;
    if (fb_rise - ph0_rise < period_ps / 2.0) judge_error(fb_rise - ph0_rise);
    else fb_waiting = 1'b1;
  end

  // tap spacing, T/8 when locked on one period and T/4 on a harmonic
  real spacing_ps = 0.0;

  always @(posedge ph[1]) begin
    spacing_ps = $realtime - ph0_rise;
    if (settled() && (spacing_ps < period_ps / 16.0 || spacing_ps > 3.0 * period_ps / 16.0))
      miss($sformatf("PH0 to PH1 %0.1f ps with LOCK high, T/8 is %0.1f ps", spacing_ps, period_ps / 8.0));
  end

  // Lock rule, judged from the model's outputs as CK4 samples them. The logic reads each
  // sample two edges late, so at a LOCK rise after edge n it has used edges n-9 to n-2. A sample
  // counts only if its decision was taken on the acquire window with ACQ steady on both sides:
  // at edge n the flags come from edge n-1, which used the ACQ held before it.
  localparam int LOCK_CYCLES = 8;
  logic [15:0] clean_samples = '0;
  logic        acq_before = 1'b1;

  function automatic bit one_period_code(logic [7:0] code);
    int ones = $countones(code);
    int edges = 0;
    for (int i = 0; i < 8; i++) edges += int'(code[i] != code[(i + 1) % 8]);
    return edges == 2 && ones >= 3 && ones <= 5;
  endfunction

  always @(posedge ck4) begin
    clean_samples = {clean_samples[14:0], acq && acq_before && !vlo && !vhi_seen
                                          && !long_flag && !short_flag && one_period_code(ph)};
    acq_before = acq;
  end

  always @(posedge lock)
    if (clean_samples[LOCK_CYCLES+1:2] != '1)
      miss($sformatf("LOCK rose without %0d clean CK4 samples (%b)", LOCK_CYCLES, clean_samples));

  // status
  bit ever_locked = 1'b0, ever_failed = 1'b0;

  int lock_rise_cycle = 0;

  always @(posedge lock) begin
    ever_locked     = 1'b1;
    lock_rise_cycle = cycle;
  end
  always @(posedge fail) ever_failed = 1'b1;

  always @(band or pre or lock or fail)
    $display("logic_tb: cycle %0d band %0d pre %b en %b lock %b fail %b vctrl %0.3f",
               cycle, band, pre, en, lock, fail, model.vctrl);

  always @(negedge lock)
    if (hold) miss("LOCK dropped with the reference steady");

  always @(posedge ckin)
    if (lock === 1'b1 && fail === 1'b1) miss("LOCK and FAIL both high");

  // LOCK must fall at least one CK4 cycle before PRE rises. LOCK as it stood before the last
  // CK4 edge tells whether it fell on the edge that raised PRE.
  logic lock_before_edge = 1'b0;

  always @(posedge ck4) lock_before_edge = lock;

  always @(posedge pre) begin
    if (lock === 1'b1) miss("PRE rose with LOCK high");
    else if (lock_before_edge === 1'b1) miss("PRE rose on the CK4 edge that lowered LOCK");
    if (hold) miss("PRE rose with the loop held in lock");
  end

  // DRIFT, read through STATUS
  function automatic bit drift_bit();
    return reg_rdata[STATUS_DRIFT] === 1'b1;
  endfunction

  bit drift_at_loss = 1'b0;

  always @(negedge lock) drift_at_loss = drift_bit();

  always @(posedge lock)
    if (avoid_band >= 0 && band == 2'(avoid_band))
      miss($sformatf("LOCK in band %0d, whose lock point lies between the keep and acquire trips", band));

  // case steps
  task automatic run_cycles(int count);
    repeat (count) @(posedge ckin);
  endtask

  // Every flop starts at zero in this simulator, so the synchronised reset would already be
  // low and no edge of it would reach the other flops. We run a few cycles first so that
  // the reset is a real edge, as RSTB falling from a running state is.
  task automatic reset_loop();
    run_cycles(32);
    rstb = 1'b0;
    run_cycles(8);
    if (pre !== 1'b1 || en !== 1'b0 || lock !== 1'b0 || fail !== 1'b0 || band !== 2'd0 || acq !== 1'b1)
      miss("outputs not at their reset values during reset");
    rstb = 1'b1;
  endtask

  // register write on the falling CK4 edge, away from the edge that takes it
  task automatic write_control(logic [7:0] value);
    @(negedge ck4);
    reg_addr  = ADDR_CONTROL;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge ck4);
    reg_write = 1'b0;
    reg_addr  = ADDR_STATUS;
  endtask

  task automatic wait_outcome(int max_cycles, output bit locked, output bit failed);
    int start = cycle;
    while (lock !== 1'b1 && fail !== 1'b1 && cycle - start < max_cycles) @(posedge ckin);
    locked = lock === 1'b1;
    failed = fail === 1'b1;
  endtask

  task automatic expect_lock(string where);
    bit locked, failed;
    wait_outcome(ACQUIRE_CYCLES, locked, failed);
    if (failed) miss($sformatf("FAIL %s in band %0d", where, band));
    else if (!locked) miss($sformatf("no LOCK %s within %0d cycles", where, ACQUIRE_CYCLES));
  endtask

  // After a step the old lock may still stand until the flags catch up, so we judge the
  // outcome at the end of the acquisition time rather than at the first LOCK.
  task automatic expect_relock(string where);
    int start = cycle;
    while (fail !== 1'b1 && cycle - start < ACQUIRE_CYCLES) @(posedge ckin);
    if (fail === 1'b1) miss($sformatf("FAIL %s in band %0d", where, band));
    else if (lock !== 1'b1) miss($sformatf("no LOCK %s within %0d cycles", where, ACQUIRE_CYCLES));
    else if (lock_rise_cycle < start) $display("logic_tb: LOCK held %s", where);
    else $display("logic_tb: LOCK %s after %0d cycles", where, lock_rise_cycle - start);
  endtask

  task automatic hold_lock(int count);
    if (lock !== 1'b1) return;
    hold = 1'b1;
    run_cycles(count);
    hold = 1'b0;
  endtask

  // cases
  task automatic lock_case();
    set_frequency(f1_mhz);
    reset_loop();
    expect_lock($sformatf("at %0.1f MHz", f1_mhz));
    hold_lock(HOLD_CYCLES);
    if (lock === 1'b1 && drift_bit()) miss("DRIFT set with the reference and the line steady");
    if (lock === 1'b1) $display("logic_tb: locked in band %0d, VCTRL %0.3f V", band, model.vctrl);
  endtask

  task automatic range_case();
    bit locked, failed;
    set_frequency(f1_mhz);
    reset_loop();
    wait_outcome(ACQUIRE_CYCLES, locked, failed);
    run_cycles(HOLD_CYCLES);
    if (!ever_failed) miss($sformatf("no FAIL at %0.1f MHz, outside the range", f1_mhz));
    if (ever_locked) miss($sformatf("LOCK at %0.1f MHz, outside the range", f1_mhz));
  endtask

  task automatic step_case();
    set_frequency(f1_mhz);
    reset_loop();
    expect_lock($sformatf("at %0.1f MHz", f1_mhz));
    hold_lock(HOLD_CYCLES);
    set_frequency(f2_mhz);
    expect_relock($sformatf("after the step to %0.1f MHz", f2_mhz));
    hold_lock(HOLD_CYCLES);
  endtask

  task automatic sweep_case();
    real frequency = f1_mhz;
    int  steps = 0;
    set_frequency(f1_mhz);
    reset_loop();
    expect_lock($sformatf("at %0.1f MHz", f1_mhz));
    while (frequency < f2_mhz) begin
      frequency = frequency * SWEEP_RATIO > f2_mhz ? f2_mhz : frequency * SWEEP_RATIO;
      set_frequency(frequency);
      run_cycles(SWEEP_STEP_CYCLES);
      steps++;
    end
    while (frequency > f1_mhz) begin
      frequency = frequency / SWEEP_RATIO < f1_mhz ? f1_mhz : frequency / SWEEP_RATIO;
      set_frequency(frequency);
      run_cycles(SWEEP_STEP_CYCLES);
      steps++;
    end
    $display("logic_tb: sweep steps = %0d", steps);
    expect_relock($sformatf("at %0.1f MHz after the sweep", f1_mhz));
    hold_lock(HOLD_CYCLES);
  endtask

  // The start control never leads the line from its precharge level to two periods, so we
  // put the filter there by hand once EN is high in the forced band. The logic must then
  // neither lock nor fail. Clearing the force and restarting must find the right band.
  task automatic harmonic_case();
    bit saw_harmonic = 1'b0;
    set_frequency(f1_mhz);
    reset_loop();
    run_cycles(16);
    write_control({1'b1, 3'd0, 2'(forced_band), 1'b1, 1'b1});
    step_cycle = cycle;
    wait (en === 1'b1);
    @(posedge ckin);
    model.vcp   = harmonic_vctrl_v;
    model.vctrl = harmonic_vctrl_v;
    model.vline = harmonic_vctrl_v;
    repeat (ACQUIRE_CYCLES) begin
      @(posedge ckin);
      if (en === 1'b1 && spacing_ps > 3.0 * period_ps / 16.0) saw_harmonic = 1'b1;
    end
    if (ever_locked) miss($sformatf("LOCK in forced band %0d on a harmonic", forced_band));
    if (ever_failed) miss("FAIL with the band forced");
    if (!saw_harmonic) miss("the forced start did not reach a harmonic");
    write_control({1'b1, 3'd0, 2'd0, 1'b0, 1'b1});
    step_cycle = cycle;
    expect_lock("after the force is cleared");
    hold_lock(HOLD_CYCLES);
  endtask

  // The line's delay drifts slowly after lock, slower (VCTRL rises) or faster (VCTRL falls).
  // Inside: the ramp stops halfway between the acquire and keep trips, and LOCK must hold with
  // DRIFT set, until a restart through CONTROL, which must clear DRIFT and lock again. Past: the
  // ramp runs until LOCK falls, with DRIFT set by then, and the loop must lock again.
  task automatic drift_case();
    bit  slower = direction == "slower";
    bit  stays_inside = extent == "inside";
    real target = slower ? (vhi_acq_v + vhi_trip_v) / 2.0 : (vlo_acq_v + vlo_trip_v) / 2.0;
    real factor = slower ? 1.0 + DRIFT_RATE : 1.0 / (1.0 + DRIFT_RATE);
    int  ramp = 0;
    bit  reached = 1'b0;

    if (direction != "slower" && direction != "faster") $fatal(1, "logic_tb: +direction= is slower or faster");
    if (extent != "inside" && extent != "past") $fatal(1, "logic_tb: +extent= is inside or past");
    set_frequency(f1_mhz);
    reset_loop();
    expect_lock($sformatf("at %0.1f MHz", f1_mhz));
    hold_lock(HOLD_CYCLES);
    if (lock !== 1'b1) return;
    if (drift_bit()) miss("DRIFT set before the line drifted");
    $display("logic_tb: locked in band %0d, VCTRL %0.3f V, drifting %s", band, model.vctrl, direction);

    hold = stays_inside;
    while (ramp < DRIFT_LIMIT_CYCLES && !reached) begin
      @(posedge ckin);
      model.delay_scale = model.delay_scale * factor;
      ramp++;
      if (stays_inside) reached = slower ? model.vctrl >= target : model.vctrl <= target;
      else reached = lock !== 1'b1;
    end
    $display("logic_tb: ramp of %0d cycles, delay scale %0.4f, VCTRL %0.3f V", ramp, model.delay_scale, model.vctrl);
    if (!reached) miss($sformatf("the drift did not reach its end in %0d cycles", DRIFT_LIMIT_CYCLES));

    if (stays_inside) begin
      run_cycles(HOLD_CYCLES);
      hold = 1'b0;
      if (!drift_bit()) miss($sformatf("DRIFT clear with VCTRL at %0.3f V, past the acquire trip", model.vctrl));
      write_control(8'h81);
      step_cycle = cycle;
      expect_relock("after a restart through CONTROL");
      if (lock === 1'b1 && drift_bit()) miss("DRIFT still set after the restart");
    end else begin
      if (!drift_at_loss) miss("LOCK fell without DRIFT set first");
      expect_relock($sformatf("after the drift %s past the keep window", direction));
      if (lock === 1'b1 && drift_bit()) miss("DRIFT still set after the relock");
    end
    if (lock === 1'b1) $display("logic_tb: locked in band %0d, VCTRL %0.3f V", band, model.vctrl);
    hold_lock(HOLD_CYCLES);
  endtask

  // One-cycle VHI flickers on the logic's flag input, read 6, 12 and 18 CK4 cycles after the
  // release. The first two keep LOCK back until after the band's decision time (16 cycles), and
  // the third then falls between the decision and LOCK, where it must neither fail the search
  // nor step the band.
  localparam int FLICKER_READS [3] = '{6, 12, 18};

  task automatic flicker_reads();
    int edges = 0;
    foreach (FLICKER_READS[k]) begin
      // a flag set after edge n is read by the logic in cycle n + 2
      repeat (FLICKER_READS[k] - 2 - edges) @(posedge ck4);
      #1 vhi_flicker = 1'b1;
      @(posedge ck4);
      #1 vhi_flicker = 1'b0;
      edges = FLICKER_READS[k] - 1;
    end
  endtask

  task automatic flicker_case();
    logic [1:0] released_band;
    set_frequency(f1_mhz);
    reset_loop();
    @(negedge pre);
    released_band = band;
    flicker_reads();
    if (ever_locked) miss("LOCK before the last flicker, so the case tests nothing");
    expect_lock("after the flickers");
    if (lock === 1'b1 && band != released_band)
      miss($sformatf("LOCK in band %0d after a flicker in band %0d", band, released_band));
    hold_lock(HOLD_CYCLES);
  endtask

  // settings and run
  initial begin
    void'($value$plusargs("name=%s", case_name));
    void'($value$plusargs("kind=%s", kind));
    void'($value$plusargs("f1=%f", f1_mhz));
    void'($value$plusargs("f2=%f", f2_mhz));
    void'($value$plusargs("band=%d", forced_band));
    void'($value$plusargs("harmonic_vctrl_v=%f", harmonic_vctrl_v));
    void'($value$plusargs("avoid_band=%d", avoid_band));
    void'($value$plusargs("direction=%s", direction));
    void'($value$plusargs("extent=%s", extent));
    if (!$value$plusargs("pre_tau_ns=%f", pre_tau_ns)
        || !$value$plusargs("pre_level_v_b0=%f", pre_level_v[0]) || !$value$plusargs("pre_level_v_b1=%f", pre_level_v[1])
        || !$value$plusargs("pre_level_v_b2=%f", pre_level_v[2]) || !$value$plusargs("pre_level_v_b3=%f", pre_level_v[3])
        || !$value$plusargs("vlo_trip_v=%f", vlo_trip_v) || !$value$plusargs("vhi_trip_v=%f", vhi_trip_v)
        || !$value$plusargs("vlo_acq_v=%f", vlo_acq_v) || !$value$plusargs("vhi_acq_v=%f", vhi_acq_v))
      $fatal(1, "logic_tb: pre_tau_ns, pre_level_v_b0 to b3 and the four trips are needed");
    if (f1_mhz <= 0.0) $fatal(1, "logic_tb: no +f1= given");

    case (kind)
      "lock":     lock_case();
      "range":    range_case();
      "step":     step_case();
      "sweep":    sweep_case();
      "harmonic": harmonic_case();
      "drift":    drift_case();
      "flicker":  flicker_case();
      default:    $fatal(1, "logic_tb: unknown kind %s", kind);
    endcase

    $display("logic_tb: worst locked error = %0.1f ps", worst_error_ps);
    $display("logic_tb: longest settling = %0d cycles", settle_cycles_seen);
    if (checks_failed == 0) $display("logic_tb: case %s passed", case_name);
    else $display("logic_tb: case %s failed: %s (%0d checks)", case_name, first_reason, checks_failed);
    $finish;
  end

endmodule
