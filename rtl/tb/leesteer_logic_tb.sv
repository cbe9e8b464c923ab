// Leesteer logic testbench

`timescale 1ns / 1ps

module leesteer_logic_tb;

  localparam real PERIOD = 20.0;
  localparam int  RANDOM_CODES = 4000;
  localparam real LSB_CURRENT = 7.8125e-6;
  localparam real CURRENT_TOLERANCE = 0.01 * LSB_CURRENT;

  logic        clk = 1'b0;
  logic        pd = 1'b1;
  logic [7:0]  code = 8'd0;
  logic [33:0] sel;

  logic [33:0] expected = '0;
  int          edges_since_release = 0;
  bit          checking = 1'b0;
  int          checks = 0;
  int          failures = 0;
  integer      seed = 32'h1ee5_7ee5;

  real         ioutp, ioutn;

  leesteer_logic dut (.clk(clk), .pd(pd), .code(code), .sel(sel));

  // Ideal cells behind the drivers, so each code's current is exact
  leesteer_core_model core (.clk(clk), .pd(pd), .sel(sel), .ioutp(ioutp), .ioutn(ioutn));

  always #(PERIOD / 2) clk = ~clk;

  function automatic logic [33:0] decode(input logic [7:0] value);
    logic [33:0] result;
    result[2:0] = value[2:0];
    for (int j = 0; j < 31; j++)
      result[3 + j] = (int'(value[7:3]) > j);
    return result;
  endfunction

  // Model the register and the two-flop release
  always @(posedge clk) begin
    if (pd)
      edges_since_release = 0;
    else if (edges_since_release < 3)
      edges_since_release++;
    expected = (!pd && edges_since_release >= 3) ? decode(code) : '0;
  end

  always @(posedge pd) begin
    edges_since_release = 0;
    expected = '0;
  end

  task automatic check(input string where);
    checks++;
    if (sel !== expected) begin
      failures++;
      if (failures <= 10)
        $display("  mismatch at %t (%s): code %0d, sel %b, expected %b",
                 $realtime, where, code, sel, expected);
    end
  endtask

  function automatic int units(input logic [33:0] state);
    int total = 0;
    for (int k = 0; k < 34; k++)
      if (state[k]) total += (k < 3) ? (1 << k) : 8;
    return total;
  endfunction

  // Check the output current against the code latched one cycle earlier
  logic [33:0] latched = '0;
  bit          pd_moved = 1'b0;
  int          current_checks = 0;

  always @(pd) pd_moved = 1'b1;

  function automatic real distance(input real a, input real b);
    return (a > b) ? a - b : b - a;
  endfunction

  task automatic check_current();
    real expected_p, expected_n;
    if (pd_moved && !pd) return;
    expected_p = pd ? 0.0 : units(latched) * LSB_CURRENT;
    expected_n = pd ? 0.0 : (255 - units(latched)) * LSB_CURRENT;
    current_checks++;
    if (distance(ioutp, expected_p) > CURRENT_TOLERANCE || distance(ioutn, expected_n) > CURRENT_TOLERANCE) begin
      failures++;
      if (failures <= 10)
        $display("  current at %t: outp %.4f uA, outn %.4f uA, expected %.4f and %.4f uA",
                 $realtime, ioutp * 1e6, ioutn * 1e6, expected_p * 1e6, expected_n * 1e6);
    end
  endtask

  // Check once a cycle where the drivers sample
  always @(negedge clk) begin
    if (checking) begin
      check("falling edge");
      check_current();
    end
    latched = expected;
    pd_moved = 1'b0;
  end

  // Apply one code a cycle, half a period before its capture edge
  task automatic apply(input logic [7:0] value);
    @(negedge clk);
    #1 code = value;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    $display("logic bench: power-up reset");
    repeat (3) @(posedge clk);
    #3.7 pd = 1'b0;
    repeat (4) @(posedge clk);
    checking = 1'b1;

    $display("logic bench: codes 0 to 255 up and down");
    for (int value = 0; value < 256; value++)
      apply(value[7:0]);
    for (int value = 255; value >= 0; value--)
      apply(value[7:0]);

    $display("logic bench: full-scale steps");
    for (int i = 0; i < 32; i++)
      apply(i[0] ? 8'd255 : 8'd0);

    $display("logic bench: %0d random codes", RANDOM_CODES);
    for (int i = 0; i < RANDOM_CODES; i++)
      apply($random(seed));

    $display("logic bench: power-down in mid-sequence");
    for (int i = 0; i < 8; i++)
      apply($random(seed));
    @(posedge clk);
    #6.3 pd = 1'b1;
    #1 check("power-down asserted");
    for (int i = 0; i < 4; i++)
      apply($random(seed));
    #4.1 pd = 1'b0;
    for (int i = 0; i < 40; i++)
      apply($random(seed));

    $display("logic bench: short power-down pulse");
    @(posedge clk);
    #2.5 pd = 1'b1;
    #1 check("pulse asserted");
    #3 pd = 1'b0;
    for (int i = 0; i < 40; i++)
      apply($random(seed));

    @(negedge clk);
    $display("logic bench: %0d select checks and %0d current checks done", checks, current_checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
