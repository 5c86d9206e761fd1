`timescale 1ps/1fs

// Real-number model of the Hundel analog IP for the logic bench and the model bench.
// Every reference edge walks down the ten cells on its own process, and each cell takes the
// delay that the line tables give for the control voltage and band at the moment the edge
// passes it. The pump, filter, VBP pole and precharge path are integrated on a 5 ps step,
// so a correction that lands while an edge is in the line reaches only its later cells.
module hundel_model (
  input  logic       ckin,
  input  logic       rstb,
  input  logic [1:0] band,
  input  logic       en, pre, acq,
  output logic [7:0] ph,
  output logic       fb,
  output logic       long_flag, short_flag, vlo, vhi,
  output logic       ck4);

  localparam int MAX_POINTS = 64;
  localparam int CELLS = 10;
  localparam realtime STEP = 5.0;

  // filter and bias state in volts, read by the testbenches
  real vctrl, vcp, vline;

  // a testbench scales every cell's delay by this to drift the line, as the die's temperature would
  real delay_scale = 1.0;

  // parameters from +params=PATH
  real params [string];
  string params_path;
  bit ready = 0;

  int  line_points, pump_points, bias_points;
  real line_vctrl [MAX_POINTS];
  real line_delay [4][MAX_POINTS];
  real pump_vcp [MAX_POINTS];
  real pump_source [4][MAX_POINTS];
  real pump_sink [4][MAX_POINTS];
  real bias_vctrl [MAX_POINTS];
  real bias_pole [MAX_POINTS];
  real stray_charge [4];
  real vdd, c1, c2, r2;
  real pre_level [4];
  real pre_tau [4];
  real vlo_trip, vhi_trip, vlo_acq, vhi_acq, vwin_delay;
  real input_delay, buffer_delay, div4_delay;
  real detector_clock, detector_overlap, detector_blind, detector_arm;
  real long_setup, short_setup;

  function automatic real parameter_value(string name);
    if (!params.exists(name))
      $fatal(1, "hundel_model: parameter %s missing from %s", name, params_path);
    return params[name];
  endfunction

  function automatic int table_size(string name);
    int size = int'(parameter_value(name));
    if (size < 2 || size > MAX_POINTS)
      $fatal(1, "hundel_model: %s = %0d is outside 2 to %0d", name, size, MAX_POINTS);
    return size;
  endfunction

  // linear interpolation, held at the ends of the table
  function automatic real lookup(input real x[MAX_POINTS], input real y[MAX_POINTS], int size, real at);
    if (at <= x[0]) return y[0];
    if (at >= x[size - 1]) return y[size - 1];
    for (int k = 1; k < size; k++)
      if (at <= x[k]) return y[k - 1] + (y[k] - y[k - 1]) * (at - x[k - 1]) / (x[k] - x[k - 1]);
    return y[size - 1];
  endfunction

  // read parameters
  initial begin
    int file, fields;
    string text, name;
    real value;

    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "hundel_model: no +params=PATH given");
    file = $fopen(params_path, "r");
    if (file == 0)
      $fatal(1, "hundel_model: cannot read %s", params_path);
    while (!$feof(file)) begin
      text = "";
      void'($fgets(text, file));
      fields = $sscanf(text, "%s %f", name, value);
      if (fields <= 0 || name.len() == 0 || name[0] == "#") continue;
      if (fields != 2)
        $fatal(1, "hundel_model: unreadable line in %s: %s", params_path, text);
      params[name] = value;
    end
    $fclose(file);

    line_points = table_size("line_points");
    for (int k = 0; k < line_points; k++) begin
      line_vctrl[k] = parameter_value($sformatf("line_vctrl_v_%02d", k));
      for (int b = 0; b < 4; b++)
        line_delay[b][k] = parameter_value($sformatf("line_delay_ps_b%0d_%02d", b, k));
    end
    pump_points = table_size("pump_points");
    for (int k = 0; k < pump_points; k++) begin
      pump_vcp[k] = parameter_value($sformatf("pump_vcp_v_%02d", k));
      for (int b = 0; b < 4; b++) begin
        pump_source[b][k] = parameter_value($sformatf("pump_source_ua_b%0d_%02d", b, k));
        pump_sink[b][k] = parameter_value($sformatf("pump_sink_ua_b%0d_%02d", b, k));
      end
    end
    bias_points = table_size("bias_points");
    for (int k = 0; k < bias_points; k++) begin
      bias_vctrl[k] = parameter_value($sformatf("bias_vctrl_v_%02d", k));
      bias_pole[k] = parameter_value($sformatf("bias_pole_mhz_%02d", k));
    end
    for (int b = 0; b < 4; b++)
      stray_charge[b] = parameter_value($sformatf("stray_charge_fc_b%0d", b));

    vdd = parameter_value("vdd_v");
    c1 = parameter_value("c1_pf");
    c2 = parameter_value("c2_pf");
    r2 = parameter_value("r2_ohm");
    for (int b = 0; b < 4; b++) begin
      pre_level[b] = parameter_value($sformatf("pre_level_v_b%0d", b));
      pre_tau[b] = 1e3 * parameter_value($sformatf("pre_tau_ns_b%0d", b));
      if (pre_tau[b] <= 0)
        $fatal(1, "hundel_model: pre_tau_ns_b%0d in %s must be positive", b, params_path);
    end
    vlo_trip = parameter_value("vlo_trip_v");
    vhi_trip = parameter_value("vhi_trip_v");
    vlo_acq = parameter_value("vlo_acq_v");
    vhi_acq = parameter_value("vhi_acq_v");
    if (!(vlo_trip < vlo_acq && vlo_acq < vhi_acq && vhi_acq < vhi_trip))
      $fatal(1, "hundel_model: the acquire trips in %s must lie inside the keep trips", params_path);
    vwin_delay = parameter_value("vwin_delay_ps");
    input_delay = parameter_value("input_delay_ps");
    buffer_delay = parameter_value("buffer_delay_ps");
    div4_delay = parameter_value("div4_delay_ps");
    detector_clock = parameter_value("detector_clock_ps");
    detector_overlap = parameter_value("detector_overlap_ps");
    detector_blind = parameter_value("detector_blind_ps");
    detector_arm = parameter_value("detector_arm_ps");
    long_setup = parameter_value("long_setup_ps");
    short_setup = parameter_value("short_setup_ps");
    void'(parameter_value("fmin_mhz"));
    void'(parameter_value("fmax_mhz"));
    if (c1 <= 0 || c2 <= 0 || r2 <= 0)
      $fatal(1, "hundel_model: filter values in %s must be positive", params_path);

    // a testbench can start the filter anywhere, for example at a locked state
    if (!$value$plusargs("vctrl_init=%f", vctrl)) vctrl = 0.0;
    vcp = vctrl;
    vline = vctrl;
    ready = 1;
  end

  function automatic real cell_delay(real control, logic [1:0] code);
    return delay_scale * lookup(line_vctrl, line_delay[code], line_points, control) / 8.0;
  endfunction

  // line and buffers
  logic [CELLS-1:0] tap;
  logic tap9, ph7_sampled, tap9_sampled;

  task automatic launch(logic level);
    #(input_delay);
    for (int k = 0; k < CELLS; k++) begin
      #(cell_delay(vline, band));
      tap[k] = level;
      buffer(k, level);
    end
  endtask

  task automatic buffer(int k, logic level);
    fork
      begin
        #(buffer_delay);
        if (k < 8) ph[k] = level;
        else if (k == 8) fb = level;
        else tap9 = level;
      end
      if (k == 7) begin
        #(buffer_delay + long_setup);
        ph7_sampled = level;
      end
      if (k == 9) begin
        #(buffer_delay + short_setup);
        tap9_sampled = level;
      end
    join_none
  endtask

  initial begin
    ph = '0; fb = 0; tap = '0; tap9 = 0;
    ph7_sampled = 0; tap9_sampled = 0;
  end

  always @(ckin) begin
    if (ready) fork launch(ckin); join_none
  end

  // detector with start control
  logic up, dn, up_set, dn_set, armed;
  realtime armed_at, blind_until;

  initial begin
    up = 0; dn = 0; up_set = 0; dn_set = 0;
    armed = 0; armed_at = 0; blind_until = 0;
    long_flag = 0; short_flag = 0;
    if ($test$plusargs("armed")) armed = 1;
  end

  always @(negedge en) begin
    armed = 0; up_set = 0; dn_set = 0;
    up = 0; dn = 0;
  end

  task automatic complete_pair();
    realtime done = $realtime;
    logic [1:0] code = band;
    blind_until = done + detector_blind;
    fork
      begin
        #(detector_clock + detector_overlap);
        up = 0; dn = 0;
        up_set = 0; dn_set = 0;
        vcp = vcp + 1e-3 * stray_charge[code] / c1;
      end
    join_none
  endtask

  // REF flop is held in reset until the ARM latency after the first FB edge
  always @(posedge ph[0]) begin
    if (ready && en && armed && $realtime >= armed_at + detector_arm
        && $realtime >= blind_until && !up_set) begin
      up_set = 1;
      fork begin #(detector_clock); if (up_set) up = 1; end join_none
      if (dn_set) complete_pair();
    end
  end

  always @(posedge fb) begin
    if (ready && en) begin
      if (!armed) begin
        armed = 1;
        armed_at = $realtime;
      end
      if ($realtime >= blind_until && !dn_set) begin
        dn_set = 1;
        fork begin #(detector_clock); if (dn_set) dn = 1; end join_none
        if (up_set) complete_pair();
      end
    end
  end

  // LONG and SHORT
  always @(posedge ph[0]) begin
    if (ready) begin
      long_flag <= !ph7_sampled;
      short_flag <= tap9_sampled;
    end
  end

  // pump, filter, VBP pole and precharge
  // The state is stepped every STEP and also at each change of UP, DN or PRE, so a pump pulse
  // is integrated from its own edges. Each step uses the levels held during it.
  real source_current, sink_current, pump_current, r2_current, interval;
  logic held_up, held_dn, held_pre;
  realtime stepped_at;

  function automatic void advance();
    interval = $realtime - stepped_at;
    stepped_at = $realtime;
    if (interval > 0.0) begin
      pump_current = 0.0;
      if (held_up) begin
        source_current = lookup(pump_vcp, pump_source[band], pump_points, vcp);
        pump_current += 1e-6 * source_current;
      end
      if (held_dn) begin
        sink_current = lookup(pump_vcp, pump_sink[band], pump_points, vcp);
        pump_current -= 1e-6 * sink_current;
      end
      r2_current = (vcp - vctrl) / r2;
      vcp = vcp + (pump_current - r2_current) * interval / c1;
      vctrl = vctrl + r2_current * interval / c2;
      if (held_pre) begin
        vcp = vcp + (pre_level[band] - vcp) * interval / pre_tau[band];
        vctrl = vctrl + (pre_level[band] - vctrl) * interval / pre_tau[band];
      end
      if (vcp < 0.0) vcp = 0.0;
      if (vcp > vdd) vcp = vdd;
      if (vctrl < 0.0) vctrl = 0.0;
      if (vctrl > vdd) vctrl = vdd;
      vline = vline + (vctrl - vline) * interval * 2.0e-6 * 3.141592653589793
                      * lookup(bias_vctrl, bias_pole, bias_points, vctrl);
    end
    held_up = up; held_dn = dn; held_pre = pre;
  endfunction

  always @(up or dn or pre) if (ready) advance();

  always begin
    wait (ready);
    stepped_at = $realtime;
    held_up = up; held_dn = dn; held_pre = pre;
    forever begin
      #(STEP);
      advance();
    end
  end

  // divide by four
  logic [1:0] count;

  task automatic toggle(logic level);
    fork begin #(div4_delay); if (rstb) ck4 = level; end join_none
  endtask

  always @(posedge ckin or negedge rstb) begin
    if (!rstb) begin
      count <= 2'd0;
      ck4 <= 0;
    end else begin
      if (count[0]) toggle(!count[1]);
      count <= count + 2'd1;
    end
  end

  // window comparators on CK4
  // ACQ high selects the acquire taps and low the keep taps. A comparator resolves vwin_delay
  // after the edge against the tap that ACQ held through the cycle before it. A decision on an
  // edge where ACQ changes is latched while the tap moves and could come out either way. The
  // model then sets both flags, which no steady VCTRL can give, so that a logic using such a
  // decision would show it.
  initial begin vlo = 0; vhi = 0; end

  task automatic compare(real level, logic window);
    fork begin
      #(vwin_delay);
      if (acq !== window) begin
        vlo = 1;
        vhi = 1;
      end else begin
        vlo = level < (window ? vlo_acq : vlo_trip);
        vhi = level > (window ? vhi_acq : vhi_trip);
      end
    end join_none
  endtask

  always @(posedge ck4) compare(vctrl, acq);

endmodule
