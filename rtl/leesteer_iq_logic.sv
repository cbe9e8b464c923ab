// Leesteer I/Q pair decoder

`timescale 1ns / 1ps

module leesteer_iq_logic (
    input  logic        clk,
    input  logic        pd,
    input  logic        twos,
    input  logic [7:0]  code_i,
    input  logic [7:0]  code_q,
    output logic [33:0] sel_i,
    output logic [33:0] sel_q
);

  logic [1:0]  release_sync;
  logic        run;
  logic [7:0]  offset_i, offset_q;
  logic [33:0] decoded_i, decoded_q;

  // Synchronise power-down release for both channels
  always_ff @(posedge clk or posedge pd)
    if (pd) release_sync <= 2'b00;
    else    release_sync <= {release_sync[0], 1'b1};

  assign run = release_sync[1];

  // Convert two's complement to offset binary
  // Change twos only while pd is asserted. It is not timed against clk, so a change while
  // running can leave one sample decoded partly in each format.
  assign offset_i = {code_i[7] ^ twos, code_i[6:0]};
  assign offset_q = {code_q[7] ^ twos, code_q[6:0]};

  // Decode binary and thermometer segments
  assign decoded_i[2:0] = offset_i[2:0];
  assign decoded_q[2:0] = offset_q[2:0];

  for (genvar j = 0; j < 31; j++) begin : thermometer
    assign decoded_i[3 + j] = (offset_i[7:3] > j);
    assign decoded_q[3 + j] = (offset_q[7:3] > j);
  end

  // Retime the selects
  always_ff @(posedge clk or negedge run)
    if (!run) begin
      sel_i <= '0;
      sel_q <= '0;
    end else begin
      sel_i <= decoded_i;
      sel_q <= decoded_q;
    end

endmodule
