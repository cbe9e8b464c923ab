// Leesteer real-number model

`timescale 1ns / 1fs

// Analog core: drivers, cells, loads, output and vhi settling
module leesteer_core_model #(
    parameter real STEP_NS = 20.0 / 256
) (
    input  logic        clk,
    input  logic        pd,
    input  logic [33:0] sel,
    output real         ioutp,
    output real         ioutn
);

  localparam int CELLS = 34;

  real vdd, r_load, v0;
  real i_cell [CELLS];
  real g_on [CELLS];
  real g_off [CELLS];
  real vhi_coupling, vhi_rate_coupling_ns, vhi_droop_per_cell, tau_vhi_ns, omega_vhi;
  real t_delay_rise_ns, t_delay_fall_ns, tau_rise_ns, tau_fall_ns;
  event sampled;

  // Unit weight of each cell
  function automatic int weight(input int k);
    return (k < 3) ? (1 << k) : 8;
  endfunction

  // Read the characterised parameters
  task automatic load_parameters(input string path);
    int    handle, count;
    string line, name;
    real   value;
    int    found = 0;

    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "model: cannot open parameter file %s", path);
    while (!$feof(handle)) begin
      line = "";
      void'($fgets(line, handle));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      count = $sscanf(line, "%s %g", name, value);
      if (count != 2) continue;
      found++;
      if (name == "vdd")                     vdd = value;
      else if (name == "r_load")             r_load = value;
      else if (name == "v0")                 v0 = value;
      else if (name == "vhi_coupling")       vhi_coupling = value;
      else if (name == "vhi_rate_coupling")  vhi_rate_coupling_ns = value * 1e9;
      else if (name == "vhi_droop_per_cell") vhi_droop_per_cell = value;
      else if (name == "tau_vhi")            tau_vhi_ns = value * 1e9;
      else if (name == "f_vhi")              omega_vhi = 2.0 * 3.14159265358979 * value * 1e-9;
      else if (name == "t_delay")            t_delay_rise_ns = value * 1e9;
      else if (name == "t_delay_fall")       t_delay_fall_ns = value * 1e9;
      else if (name == "tau_out")            tau_rise_ns = value * 1e9;
      else if (name == "tau_out_fall")       tau_fall_ns = value * 1e9;
      else                                   found += store_cell(name, value) - 1;
    end
    $fclose(handle);
    if (found != 12 + 3 * CELLS)
      $fatal(1, "model: %s holds %0d of the %0d parameters", path, found, 12 + 3 * CELLS);
    if (tau_vhi_ns <= 0.0 || omega_vhi <= 0.0)
      $fatal(1, "model: %s gives vhi no damped ring (tau_vhi and f_vhi must be positive)", path);
  endtask

  function automatic int store_cell(input string name, input real value);
    int k;
    if ($sscanf(name, "i_cell_%d", k) == 1 && k >= 0 && k < CELLS) begin i_cell[k] = value; return 1; end
    if ($sscanf(name, "g_on_%d", k) == 1 && k >= 0 && k < CELLS)   begin g_on[k] = value;   return 1; end
    if ($sscanf(name, "g_off_%d", k) == 1 && k >= 0 && k < CELLS)  begin g_off[k] = value;  return 1; end
    return 0;
  endfunction

  // Solve one output node against its load
  // The cells steered to a node draw i_cell + g_on (V - v0), those steered away g_off (V - v0),
  // and the load sets V = vdd - r_load I.
  function automatic real node_current(input logic [33:0] state, input bit plus);
    real drawn, conductance;
    drawn = 0.0;
    conductance = 0.0;
    for (int k = 0; k < CELLS; k++)
      if (state[k] == plus) begin
        drawn += i_cell[k];
        conductance += g_on[k];
      end else
        conductance += g_off[k];
    return (drawn + conductance * (vdd - v0)) / (1.0 + conductance * r_load);
  endfunction

  function automatic int units(input logic [33:0] state);
    int total = 0;
    for (int k = 0; k < CELLS; k++)
      if (state[k]) total += weight(k);
    return total;
  endfunction

  function automatic int cells(input logic [33:0] state);
    return $countones(state);
  endfunction

  // Latch the selects while clk is low, as the drivers do
  logic [33:0] held = '0;
  always_latch
    if (pd)        held = '0;
    else if (!clk) held = sel;

  // Output and vhi state since the last switching edge
  // vhi's droop is the real part of the phasor (droop_re, droop_im) at droop_edge_ns, which
  // decays with tau_vhi and turns at omega_vhi, the servo's damped pole pair.
  real start_p = 0.0, start_n = 0.0, target_p = 0.0, target_n = 0.0;
  real edge_ns = 0.0, edge_tau_ns = 1.0;
  real droop_re = 0.0, droop_im = 0.0, droop_edge_ns = 0.0;
  logic [33:0] switched = '0;

  function automatic real settled(input real start, input real target, input real now);
    return target + (start - target) * $exp(-(now - edge_ns) / edge_tau_ns);
  endfunction

  function automatic real droop(input real now);
    real elapsed = now - droop_edge_ns;
    return $exp(-elapsed / tau_vhi_ns) *
           (droop_re * $cos(omega_vhi * elapsed) - droop_im * $sin(omega_vhi * elapsed));
  endfunction

  function automatic real droop_quadrature(input real now);
    real elapsed = now - droop_edge_ns;
    return $exp(-elapsed / tau_vhi_ns) *
           (droop_re * $sin(omega_vhi * elapsed) + droop_im * $cos(omega_vhi * elapsed));
  endfunction

  // Switch the cells one clock-to-output delay after the latch
  task automatic switch_cells(input logic [33:0] state, input bit powered);
    real now, before_p, before_n, after_p, after_n, toggled, carried_re, carried_im;
    now = $realtime;
    before_p = settled(start_p, target_p, now);
    before_n = settled(start_n, target_n, now);

    // Add a droop for each toggling cell's gate charge
    // One cell's droop is -D e^(-t/tau) (cos wt + sin wt / (w tau)), which starts flat and is
    // the real part of -D (1 - j / (w tau)) e^((j w - 1/tau) t).
    toggled = vhi_droop_per_cell * cells(state ^ switched);
    carried_re = droop(now);
    carried_im = droop_quadrature(now);
    droop_re = carried_re - toggled;
    droop_im = carried_im + toggled / (omega_vhi * tau_vhi_ns);
    droop_edge_ns = now;
    after_p = powered ? node_current(state, 1'b1) : 0.0;
    after_n = powered ? node_current(state, 1'b0) : 0.0;
    edge_tau_ns = (after_p - after_n >= before_p - before_n) ? tau_rise_ns : tau_fall_ns;
    start_p = before_p;
    start_n = before_n;
    target_p = after_p;
    target_n = after_n;
    edge_ns = now;
    switched = state;
  endtask

  task automatic switch_later(input logic [33:0] state, input bit powered);
    #((units(state) >= units(switched)) ? t_delay_rise_ns : t_delay_fall_ns);
    switch_cells(state, powered);
  endtask

  always @(held or pd)
    fork
      switch_later(held, !pd);
    join_none

  // Evaluate the load currents on a fixed grid
  // The rate of vhi is the droop's change over one grid step, so the drop at an edge takes
  // its whole charge from the outputs in the step that follows it.
  initial begin
    string path;
    real level, previous, scale;
    if (!$value$plusargs("params=%s", path)) path = "model_params.txt";
    load_parameters(path);
    ioutp = 0.0;
    ioutn = 0.0;
    previous = 0.0;
    forever begin
      #(STEP_NS);
      level = droop($realtime);
      scale = 1.0 + vhi_coupling * level + vhi_rate_coupling_ns * (level - previous) / STEP_NS;
      previous = level;
      ioutp = settled(start_p, target_p, $realtime) * scale;
      ioutn = settled(start_n, target_n, $realtime) * scale;
      -> sampled;
    end
  end

endmodule

// Macro: the segment decoder and register ahead of the core
module leesteer_model (
    input  logic       clk,
    input  logic       pd,
    input  logic [7:0] code,
    output real        ioutp,
    output real        ioutn
);

  logic [33:0] sel;

  leesteer_logic logic_core (.clk(clk), .pd(pd), .code(code), .sel(sel));

  leesteer_core_model core (
      .clk(clk), .pd(pd), .sel(sel), .ioutp(ioutp), .ioutn(ioutn));

endmodule
