// Leesteer logic for d_cosim

`timescale 1ns / 1ps

// The ngspice Icarus shim passes each port as one 32-bit word, so sel is split
// into two ports of 17 bits. d_cosim lists them most significant bit first,
// which keeps the output vector in the order sel33 down to sel0.
module leesteer_logic_cosim (
    input  logic         clk,
    input  logic         pd,
    input  logic [7:0]   code,
    output logic [33:17] sel_high,
    output logic [16:0]  sel_low
);

  leesteer_logic logic_core (
      .clk (clk),
      .pd  (pd),
      .code(code),
      .sel ({sel_high, sel_low})
  );

endmodule
