// Leesteer logic reset test

`timescale 1ns / 1ps

module leesteer_logic_reset_tb;

  localparam real PERIOD = 20.0;
  localparam real RELEASE_TIME = 153.7;
  localparam real CHECK_DELAY = 5 * PERIOD;

  logic        clk = 1'bx;
  logic        pd = 1'bx;
  logic [7:0]  code = 8'bx;
  logic [33:0] sel;

  integer      seed = 32'h0dac_0001;
  int          unknown_outputs = 0;

  leesteer_logic dut (.clk(clk), .pd(pd), .code(code), .sel(sel));

  // Start the clock from an unknown level at an odd phase
  initial begin
    #3.1 clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // Hold the code unknown until release, then change it after every rising edge
  always @(posedge clk)
    if (pd === 1'b0) #2 code = $random(seed);

  task automatic count_unknown(input string where);
    for (int k = 0; k < 34; k++)
      if ($isunknown(sel[k])) unknown_outputs++;
    $display("logic reset test: sel %b %s", sel, where);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    $display("logic reset test: power-up with pd, clk and code unknown");
    #0.8 pd = 1'b1;

    #(RELEASE_TIME - 0.8);
    pd = 1'b0;
    $display("logic reset test: pd released at %t", $realtime);

    #1 count_unknown("1 ns after release");
    #(CHECK_DELAY - 1) count_unknown("5 clock periods after release");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
