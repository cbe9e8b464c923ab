// Leesteer I/Q logic reset test

`timescale 1ns / 1ps

module leesteer_iq_logic_reset_tb;

  localparam real PERIOD = 20.0;
  localparam real RELEASE_TIME = 153.7;
  localparam real CHECK_DELAY = 5 * PERIOD;

  logic        clk = 1'bx;
  logic        pd = 1'bx;
  logic        twos = 1'bx;
  logic [7:0]  code_i = 8'bx;
  logic [7:0]  code_q = 8'bx;
  logic [33:0] sel_i, sel_q;

  integer      seed = 32'h0dac_0002;
  int          unknown_outputs = 0;
  int          split_releases = 0;
  int          edges_after_release = 0;
  int          leave_i = -1;
  int          leave_q = -1;

  leesteer_iq_logic dut (
      .clk   (clk),
      .pd    (pd),
      .twos  (twos),
      .code_i(code_i),
      .code_q(code_q),
      .sel_i (sel_i),
      .sel_q (sel_q)
  );

  // Start the clock from an unknown level at an odd phase
  initial begin
    #3.1 clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // Draw a code other than 0x80, which selects nothing in two's complement and would hide a release
  function automatic logic [7:0] visible_code();
    logic [7:0] value;
    do value = $random(seed); while (value == 8'h80);
    return value;
  endfunction

  // Hold the codes unknown until release, then change them after every rising edge
  always @(posedge clk)
    if (pd === 1'b0) begin
      #2;
      code_i = visible_code();
      code_q = visible_code();
    end

  // Note the first rising edge at which each channel's selects leave zero
  always @(posedge clk)
    if (pd === 1'b0) begin
      edges_after_release++;
      #1;
      if (leave_i < 0 && sel_i !== '0 && !$isunknown(sel_i)) leave_i = edges_after_release;
      if (leave_q < 0 && sel_q !== '0 && !$isunknown(sel_q)) leave_q = edges_after_release;
    end

  task automatic count_unknown(input string where);
    for (int k = 0; k < 34; k++) begin
      if ($isunknown(sel_i[k])) unknown_outputs++;
      if ($isunknown(sel_q[k])) unknown_outputs++;
    end
    $display("iq logic reset test: sel_i %b %s", sel_i, where);
    $display("iq logic reset test: sel_q %b %s", sel_q, where);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    $display("iq logic reset test: power-up with pd, clk, twos and codes unknown");
    #0.8 pd = 1'b1;

    // Tie twos high inside the power-down, as a static pin would be
    #40 twos = 1'b1;

    #(RELEASE_TIME - 40.8);
    pd = 1'b0;
    $display("iq logic reset test: pd released at %t", $realtime);

    #1 count_unknown("1 ns after release");
    #(CHECK_DELAY - 1) count_unknown("5 clock periods after release");
    $display("iq logic reset test: I leaves reset on rising edge %0d after release, Q on edge %0d",
             leave_i, leave_q);
    if (leave_i < 0 || leave_i != leave_q) split_releases++;
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("split_releases = %0d", split_releases);
    $finish(0);
  end

endmodule
