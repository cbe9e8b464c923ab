// Leesteer model code-sequence testbench

`timescale 1ns / 1fs

module leesteer_model_tb;

  localparam real PERIOD = 20.0;
  localparam real FIRST_CODE = 70.0;

  logic       clk = 1'b1;
  logic       pd = 1'b0;
  logic [7:0] code = 8'd0;
  real        ioutp, ioutn;

  int codes [$];
  int output_file;
  real stop_ns;

  leesteer_model dut (.clk(clk), .pd(pd), .code(code), .ioutp(ioutp), .ioutn(ioutn));

  // Clock rises at 0 and falls at half a period, as the transistor benches' clock
  always #(PERIOD / 2) clk = ~clk;

  // Read the code sequence
  task automatic read_codes(input string path);
    int handle, value;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "model bench: cannot open code file %s", path);
    while ($fscanf(handle, "%d", value) == 1) begin
      if (value < 0 || value > 255) $fatal(1, "model bench: code %0d out of range", value);
      codes.push_back(value);
    end
    $fclose(handle);
    if (codes.size() == 0) $fatal(1, "model bench: %s holds no codes", path);
  endtask

  // Write the load currents as ngspice's wrdata does
  always @(dut.core.sampled)
    if (output_file != 0)
      $fwrite(output_file, "%.9e %.9e %.9e\n", $realtime * 1e-9, ioutp, ioutn);

  initial begin
    string code_path, output_path;
    if (!$value$plusargs("codes=%s", code_path)) $fatal(1, "model bench: +codes=FILE is missing");
    if (!$value$plusargs("out=%s", output_path)) $fatal(1, "model bench: +out=FILE is missing");
    read_codes(code_path);
    $display("model bench: %0d codes from %s", codes.size(), code_path);

    output_file = $fopen(output_path, "w");
    if (output_file == 0) $fatal(1, "model bench: cannot write %s", output_path);
    $fwrite(output_file, " time i(vsensep) i(vsensen)\n");

    // Apply code i at 70 ns + i periods, half a period before its capture edge
    #(FIRST_CODE);
    foreach (codes[i]) begin
      code = codes[i];
      #(PERIOD);
    end
    #(2 * PERIOD);

    $fclose(output_file);
    output_file = 0;
    $display("model bench: wrote %s up to %.1f ns", output_path, $realtime);
    $finish(0);
  end

endmodule
