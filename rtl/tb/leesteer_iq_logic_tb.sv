// Leesteer I/Q logic testbench

`timescale 1ns / 1ps

module leesteer_iq_logic_tb;

  localparam real PERIOD = 20.0;
  localparam int  RANDOM_CODES = 2000;
  localparam real LSB_CURRENT = 7.8125e-6;
  localparam real CURRENT_TOLERANCE = 0.01 * LSB_CURRENT;

  logic        clk = 1'b0;
  logic        pd = 1'b1;
  logic        twos = 1'b0;
  logic [7:0]  code_i = 8'd0;
  logic [7:0]  code_q = 8'd0;
  logic [33:0] sel_i, sel_q;

  logic [33:0] expected_i = '0;
  logic [33:0] expected_q = '0;
  int          edges_since_release = 0;
  bit          checking = 1'b0;
  int          checks = 0;
  int          failures = 0;
  integer      seed = 32'h1ee5_0b0b;

  real         ioutp_i, ioutn_i, ioutp_q, ioutn_q;

  leesteer_iq_logic dut (
      .clk   (clk),
      .pd    (pd),
      .twos  (twos),
      .code_i(code_i),
      .code_q(code_q),
      .sel_i (sel_i),
      .sel_q (sel_q)
  );

  // Ideal cells behind each channel's drivers, so each code's current is exact
  leesteer_core_model core_i (.clk(clk), .pd(pd), .sel(sel_i), .ioutp(ioutp_i), .ioutn(ioutn_i));
  leesteer_core_model core_q (.clk(clk), .pd(pd), .sel(sel_q), .ioutp(ioutp_q), .ioutn(ioutn_q));

  always #(PERIOD / 2) clk = ~clk;

  // Read a code as a level from 0 to 255, signed codes from their value plus 128
  function automatic int level(input logic [7:0] value, input logic signed_input);
    return signed_input ? int'($signed(value)) + 128 : int'(value);
  endfunction

  function automatic logic [33:0] decode(input int offset);
    logic [33:0] result;
    result[2:0] = offset[2:0];
    for (int j = 0; j < 31; j++)
      result[3 + j] = ((offset >> 3) > j);
    return result;
  endfunction

  function automatic int units(input logic [33:0] state);
    int total = 0;
    for (int k = 0; k < 34; k++)
      if (state[k]) total += (k < 3) ? (1 << k) : 8;
    return total;
  endfunction

  function automatic real distance(input real a, input real b);
    return (a > b) ? a - b : b - a;
  endfunction

  // Model the registers and the shared two-flop release
  always @(posedge clk) begin
    if (pd)
      edges_since_release = 0;
    else if (edges_since_release < 3)
      edges_since_release++;
    if (!pd && edges_since_release >= 3) begin
      expected_i = decode(level(code_i, twos));
      expected_q = decode(level(code_q, twos));
    end else begin
      expected_i = '0;
      expected_q = '0;
    end
  end

  always @(posedge pd) begin
    edges_since_release = 0;
    expected_i = '0;
    expected_q = '0;
  end

  task automatic check_channel(input string channel, input string where, input logic [7:0] code,
                               input logic [33:0] sel, input logic [33:0] expected);
    checks++;
    if (sel !== expected) begin
      failures++;
      if (failures <= 10)
        $display("  mismatch at %t (%s): %s code %h, twos %b, sel %b, expected %b",
                 $realtime, where, channel, code, twos, sel, expected);
    end
  endtask

  task automatic check(input string where);
    check_channel("I", where, code_i, sel_i, expected_i);
    check_channel("Q", where, code_q, sel_q, expected_q);
  endtask

  // Check each channel's current against its selects latched one cycle earlier
  logic [33:0] latched_i = '0;
  logic [33:0] latched_q = '0;
  bit          pd_moved = 1'b0;
  int          current_checks = 0;

  always @(pd) pd_moved = 1'b1;

  task automatic check_current(input string channel, input logic [33:0] latched,
                               input real ioutp, input real ioutn);
    real expected_p, expected_n;
    if (pd_moved && !pd) return;
    expected_p = pd ? 0.0 : units(latched) * LSB_CURRENT;
    expected_n = pd ? 0.0 : (255 - units(latched)) * LSB_CURRENT;
    current_checks++;
    if (distance(ioutp, expected_p) > CURRENT_TOLERANCE || distance(ioutn, expected_n) > CURRENT_TOLERANCE) begin
      failures++;
      if (failures <= 10)
        $display("  current at %t: %s outp %.4f uA, outn %.4f uA, expected %.4f and %.4f uA",
                 $realtime, channel, ioutp * 1e6, ioutn * 1e6, expected_p * 1e6, expected_n * 1e6);
    end
  endtask

  // Check once a cycle where the drivers sample
  always @(negedge clk) begin
    if (checking) begin
      check("falling edge");
      check_current("I", latched_i, ioutp_i, ioutn_i);
      check_current("Q", latched_q, ioutp_q, ioutn_q);
    end
    latched_i = expected_i;
    latched_q = expected_q;
    pd_moved = 1'b0;
  end

  // Apply one code pair a cycle, half a period before its capture edge
  task automatic apply(input logic [7:0] value_i, input logic [7:0] value_q);
    @(negedge clk);
    #1;
    code_i = value_i;
    code_q = value_q;
  endtask

  // Hold a code pair for two cycles and compare the selects and currents with fixed answers
  task automatic known(input logic [7:0] value_i, input logic [7:0] value_q,
                       input int level_i, input int level_q);
    apply(value_i, value_q);
    @(negedge clk);
    #1;
    checks += 2;
    if (units(sel_i) != level_i || units(sel_q) != level_q) begin
      failures++;
      $display("  known codes %h and %h with twos %b: %0d and %0d units, expected %0d and %0d",
               value_i, value_q, twos, units(sel_i), units(sel_q), level_i, level_q);
    end
    @(negedge clk);
    #1;
    current_checks += 2;
    if (distance(ioutp_i, level_i * LSB_CURRENT) > CURRENT_TOLERANCE
        || distance(ioutn_i, (255 - level_i) * LSB_CURRENT) > CURRENT_TOLERANCE
        || distance(ioutp_q, level_q * LSB_CURRENT) > CURRENT_TOLERANCE
        || distance(ioutn_q, (255 - level_q) * LSB_CURRENT) > CURRENT_TOLERANCE) begin
      failures++;
      $display("  known codes %h and %h with twos %b: I %.4f and %.4f uA, Q %.4f and %.4f uA",
               value_i, value_q, twos, ioutp_i * 1e6, ioutn_i * 1e6, ioutp_q * 1e6, ioutn_q * 1e6);
    end
  endtask

  // Change the input format inside a power-down
  task automatic change_format(input logic signed_input);
    @(posedge clk);
    #4.3 pd = 1'b1;
    #1 check("power-down asserted");
    apply($random(seed), $random(seed));
    #2.2 twos = signed_input;
    #1 check("format changed in power-down");
    apply($random(seed), $random(seed));
    #3.6 pd = 1'b0;
  endtask

  // Run every code on each channel, with a different code on the other
  task automatic sweep();
    for (int value = 0; value < 256; value++)
      apply(value[7:0], 8'(value * 101 + 57));
    for (int value = 255; value >= 0; value--)
      apply(8'(value * 77 + 200), value[7:0]);
  endtask

  task automatic run_format(input logic signed_input);
    $display("iq logic bench: twos %b, codes 0x00, 0x7f, 0x80 and 0xff", signed_input);
    if (signed_input) begin
      known(8'h00, 8'h80, 128, 0);
      known(8'h80, 8'h00, 0, 128);
      known(8'h7f, 8'hff, 255, 127);
      known(8'hff, 8'h7f, 127, 255);
    end else begin
      known(8'h00, 8'h80, 0, 128);
      known(8'h80, 8'h00, 128, 0);
      known(8'h7f, 8'hff, 127, 255);
      known(8'hff, 8'h7f, 255, 127);
    end

    $display("iq logic bench: twos %b, every code on each channel, up and down", signed_input);
    sweep();

    $display("iq logic bench: twos %b, full-scale steps in opposite directions", signed_input);
    for (int i = 0; i < 32; i++)
      apply(i[0] ? 8'hff : 8'h00, i[0] ? 8'h00 : 8'hff);
    for (int i = 0; i < 32; i++)
      apply(i[0] ? 8'h7f : 8'h80, i[0] ? 8'h80 : 8'h7f);

    $display("iq logic bench: twos %b, %0d random code pairs", signed_input, RANDOM_CODES);
    for (int i = 0; i < RANDOM_CODES; i++)
      apply($random(seed), $random(seed));
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    $display("iq logic bench: power-up reset");
    repeat (3) @(posedge clk);
    #3.7 pd = 1'b0;
    repeat (4) @(posedge clk);
    checking = 1'b1;

    run_format(1'b0);

    $display("iq logic bench: twos set to 1 in power-down");
    change_format(1'b1);
    repeat (4) @(posedge clk);
    run_format(1'b1);

    $display("iq logic bench: power-down in mid-sequence");
    for (int i = 0; i < 8; i++)
      apply($random(seed), $random(seed));
    @(posedge clk);
    #6.3 pd = 1'b1;
    #1 check("power-down asserted");
    for (int i = 0; i < 4; i++)
      apply($random(seed), $random(seed));
    #4.1 pd = 1'b0;
    for (int i = 0; i < 40; i++)
      apply($random(seed), $random(seed));

    $display("iq logic bench: short power-down pulse");
    @(posedge clk);
    #2.5 pd = 1'b1;
    #1 check("pulse asserted");
    #3 pd = 1'b0;
    for (int i = 0; i < 40; i++)
      apply($random(seed), $random(seed));

    $display("iq logic bench: twos set back to 0 in power-down");
    change_format(1'b0);
    repeat (4) @(posedge clk);
    known(8'h80, 8'h7f, 128, 127);
    for (int i = 0; i < 200; i++)
      apply($random(seed), $random(seed));

    @(negedge clk);
    $display("iq logic bench: %0d select checks and %0d current checks done", checks, current_checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
