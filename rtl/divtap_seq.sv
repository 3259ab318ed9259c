// divtap wake sequencer

`timescale 1ns/1ps

module divtap_seq (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    output logic bias_en,
    output logic clamp,
    output logic ready
);

  // Edge numbers counted from EN rising, synchroniser edges included
  localparam int unsigned ClampEdge = 32;
  localparam int unsigned ReadyEdge = 96;

  // After edge k the counter holds k - 2, so edge k sees k - 3 before it
  localparam logic [6:0] ClampCount = 7'(ClampEdge - 3);
  localparam logic [6:0] ReadyCount = 7'(ReadyEdge - 3);

  logic       active;
  logic [1:0] sync;
  logic [6:0] count;

  // Gate the bias and the clear
  assign active = EN & RST_N;
  assign bias_en = active;

  // Synchronise EN
  always_ff @(posedge CLK or negedge active)
    if (!active) sync <= 2'b00;
    else         sync <= {sync[0], 1'b1};

  // Count edges until ready
  always_ff @(posedge CLK or negedge active)
    if (!active)                count <= '0;
    else if (sync[1] && !ready) count <= count + 7'd1;

  // Release the clamp
  always_ff @(posedge CLK or negedge active)
    if (!active)                  clamp <= 1'b1;
    else if (count == ClampCount) clamp <= 1'b0;

  // Raise ready
  always_ff @(posedge CLK or negedge active)
    if (!active)                  ready <= 1'b0;
    else if (count == ReadyCount) ready <= 1'b1;

endmodule
