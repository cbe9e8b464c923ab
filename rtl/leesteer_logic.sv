// Leesteer segment decoder

`timescale 1ns / 1ps

module leesteer_logic (
    input  logic        clk,
    input  logic        pd,
    input  logic [7:0]  code,
    output logic [33:0] sel
);

  logic [1:0]  release_sync;
  logic        run;
  logic [33:0] decoded;

  // Synchronise power-down release
  always_ff @(posedge clk or posedge pd)
    if (pd) release_sync <= 2'b00;
    else    release_sync <= {release_sync[0], 1'b1};

  assign run = release_sync[1];

  // Decode binary and thermometer segments
  assign decoded[2:0] = code[2:0];

  for (genvar j = 0; j < 31; j++) begin : thermometer
    assign decoded[3 + j] = (code[7:3] > j);
  end

  // Retime the selects
  always_ff @(posedge clk or negedge run)
    if (!run) sel <= '0;
    else      sel <= decoded;

endmodule
