// Leesteer model INL and DNL yield over unit mismatch

`timescale 1ns / 1fs

module leesteer_model_yield_tb;

  localparam int CELLS = 34;
  localparam real INL_LIMIT = 1.0;
  localparam real DNL_LIMIT = 0.5;

  logic clk = 1'b1;
  logic pd = 1'b0;
  real  ioutp, ioutn;

  leesteer_core_model core (.clk(clk), .pd(pd), .sel('0), .ioutp(ioutp), .ioutn(ioutn));

  function automatic logic [33:0] decode(input int code);
    logic [33:0] state;
    state[2:0] = code[2:0];
    for (int j = 0; j < 31; j++)
      state[3 + j] = (code >> 3) > j;
    return state;
  endfunction

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  initial begin
    string output_path;
    real   unit_sigma, nominal [CELLS];
    real   transfer [256];
    real   lsb, inl, dnl, inl_worst, dnl_worst;
    int    seeds, output_file, seed, inl_pass, dnl_pass, both_pass;

    if (!$value$plusargs("sigma=%g", unit_sigma)) $fatal(1, "yield bench: +sigma=UNIT_SIGMA is missing");
    if (!$value$plusargs("seeds=%d", seeds)) $fatal(1, "yield bench: +seeds=N is missing");
    if (!$value$plusargs("out=%s", output_path)) $fatal(1, "yield bench: +out=FILE is missing");
    if (unit_sigma <= 0.0 || seeds < 1) $fatal(1, "yield bench: sigma and seeds must be positive");

    // Wait for the core to read its parameters
    #1;
    foreach (nominal[k]) nominal[k] = core.i_cell[k];
    output_file = $fopen(output_path, "w");
    if (output_file == 0) $fatal(1, "yield bench: cannot write %s", output_path);
    $fwrite(output_file, "seed,inl_lsb,dnl_lsb\n");
    $display("yield bench: %0d seeds, unit sigma %.4f %%", seeds, 100 * unit_sigma);

    inl_pass = 0;
    dnl_pass = 0;
    both_pass = 0;
    for (int run = 1; run <= seeds; run++) begin
      seed = run;

      // Draw each cell as the sum of its units
      for (int k = 0; k < CELLS; k++)
        core.i_cell[k] = nominal[k] * (1.0 + unit_sigma / $sqrt(core.weight(k))
                                           * $dist_normal(seed, 0, 1000000) / 1.0e6);

      // Sweep the static transfer and fit its endpoints
      for (int code = 0; code < 256; code++)
        transfer[code] = core.node_current(decode(code), 1'b1) - core.node_current(decode(code), 1'b0);
      lsb = (transfer[255] - transfer[0]) / 255;
      inl_worst = 0.0;
      dnl_worst = 0.0;
      for (int code = 0; code < 256; code++) begin
        inl = magnitude((transfer[code] - transfer[0] - code * lsb) / lsb);
        if (inl > inl_worst) inl_worst = inl;
        if (code > 0) begin
          dnl = magnitude((transfer[code] - transfer[code - 1]) / lsb - 1.0);
          if (dnl > dnl_worst) dnl_worst = dnl;
        end
      end

      $fwrite(output_file, "%0d,%.6f,%.6f\n", run, inl_worst, dnl_worst);
      if (inl_worst <= INL_LIMIT) inl_pass++;
      if (dnl_worst <= DNL_LIMIT) dnl_pass++;
      if (inl_worst <= INL_LIMIT && dnl_worst <= DNL_LIMIT) both_pass++;
      if (run % 2000 == 0) $display("yield bench: %0d seeds done", run);
    end
    $fclose(output_file);

    $display("inl_yield_pct = %.4f", 100.0 * inl_pass / seeds);
    $display("dnl_yield_pct = %.4f", 100.0 * dnl_pass / seeds);
    $display("yield_pct = %.4f", 100.0 * both_pass / seeds);
    $finish(0);
  end

endmodule
