// Leesteer I/Q logic for d_cosim

`timescale 1ns / 1ps

// The ngspice Icarus shim passes each port as one 32-bit word, so each channel's selects are
// split into two ports of 17 bits. d_cosim lists them most significant bit first, which keeps
// the output vector in the order sel_i33 down to sel_i0, then sel_q33 down to sel_q0.
module leesteer_iq_logic_cosim (
    input  logic         clk,
    input  logic         pd,
    input  logic         twos,
    input  logic [7:0]   code_i,
    input  logic [7:0]   code_q,
    output logic [33:17] sel_i_high,
    output logic [16:0]  sel_i_low,
    output logic [33:17] sel_q_high,
    output logic [16:0]  sel_q_low
);

  leesteer_iq_logic logic_core (
      .clk   (clk),
      .pd    (pd),
      .twos  (twos),
      .code_i(code_i),
      .code_q(code_q),
      .sel_i ({sel_i_high, sel_i_low}),
      .sel_q ({sel_q_high, sel_q_low})
  );

endmodule
