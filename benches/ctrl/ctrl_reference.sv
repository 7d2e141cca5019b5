// sigrail controller reference

`timescale 1ns / 1ps

module ctrl_reference #(
  parameter int N_HOLD = 16,
  parameter int N_RDY  = 96
) (
  input  logic CLK,
  input  logic RST_N,
  input  logic EN,
  input  logic MODE,
  output logic EN_A,
  output logic MODE_A,
  output logic RDY
);

  // Each count starts behind a two-stage synchroniser, which adds two edges
  localparam int HOLD_EDGES  = N_HOLD + 2;
  localparam int READY_EDGES = N_RDY + 2;

  int idle_edges    = HOLD_EDGES;
  int enabled_edges = 0;

  // Restart the counts
  always @(RST_N, MODE)
    if (!RST_N || MODE)
      idle_edges = 0;

  always @(RST_N, EN)
    if (!RST_N || !EN)
      enabled_edges = 0;

  // Count rising edges
  always @(posedge CLK) begin
    if (RST_N && !MODE && idle_edges < HOLD_EDGES)
      idle_edges++;
    if (RST_N && EN && enabled_edges < READY_EDGES)
      enabled_edges++;
  end

  // Reset counts as a fast-mode request, so fast mode lasts through reset and the hold after it
  assign EN_A   = EN;
  assign MODE_A = !RST_N || MODE || idle_edges < HOLD_EDGES;
  assign RDY    = RST_N && EN && enabled_edges >= READY_EDGES;

endmodule

// Compare one controller with its own reference

module ctrl_compare #(
  parameter     NAME   = "ctrl",
  parameter int N_HOLD = 16,
  parameter int N_RDY  = 96
) (
  input logic CLK,
  input logic RST_N,
  input logic EN,
  input logic MODE,
  input logic EN_A,
  input logic MODE_A,
  input logic RDY,
  input bit   armed
);

  localparam int SHOWN = 10;

  logic    expect_en_a, expect_mode_a, expect_rdy;
  int      failures = 0;
  int      compares = 0;
  realtime last_cause = -1.0;

  ctrl_reference #(.N_HOLD(N_HOLD), .N_RDY(N_RDY)) reference (
    .CLK, .RST_N, .EN, .MODE, .EN_A(expect_en_a), .MODE_A(expect_mode_a), .RDY(expect_rdy)
  );

  task automatic fail(input string what);
    failures++;
    if (failures <= SHOWN)
      $display("%s: FAIL at %0.3f ns: %s (RST_N EN MODE %b%b%b, EN_A MODE_A RDY %b%b%b, expected %b%b%b)",
               NAME, $realtime, what, RST_N, EN, MODE, EN_A, MODE_A, RDY,
               expect_en_a, expect_mode_a, expect_rdy);
    else if (failures == SHOWN + 1)
      $display("%s: further failures are counted but not shown", NAME);
  endtask

  task automatic compare(input string after);
    compares++;
    if ({EN_A, MODE_A, RDY} !== {expect_en_a, expect_mode_a, expect_rdy})
      fail({"outputs differ from the reference after ", after});
  endtask

  // Compare 1 ps after each rising edge and after each input change
  always @(posedge CLK)
    if (armed)
      #0.001 compare("a clock edge");

  always @(RST_N, EN, MODE)
    if (armed)
      #0.001 compare("an input change");

  // Flag any output change without an input change or a rising edge at the same instant
  always @(RST_N, EN, MODE, posedge CLK)
    last_cause = $realtime;

  always @(EN_A, MODE_A, RDY)
    if (armed && $realtime != last_cause)
      fail("an output changed with no input change or clock edge");

endmodule
