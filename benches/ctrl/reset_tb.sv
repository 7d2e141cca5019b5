// sigrail controller reset test

`timescale 1ns / 1ps

// One controller through two resets, with its inputs and clock held at one combination in each
module reset_case #(
  parameter int EN_CODE    = 0,   // 0, 1, x, z
  parameter int MODE_CODE  = 0,
  parameter int CLOCK_CODE = 0,   // running, stopped low, stopped high, x
  parameter int EN_AFTER   = 0,
  parameter int MODE_AFTER = 0
) (
  output int unknowns,
  output int allowed,
  output int samples
);

  localparam real PERIOD    = 62.5;   // 16 MHz
  localparam real SKEW      = 20.0;
  localparam real RESET     = 1000.0;
  localparam real NO_CLOCK  = 2000.0;
  localparam int  RUN       = 150;    // cycles, past RDY and the hold
  localparam int  N_HOLD    = 16;
  localparam int  N_RDY     = 96;

  logic clk = 1'b0, rst_n = 1'b1, en, mode;
  logic en_a, mode_a, rdy;
  bit   clock_run = 1'b1, checking = 1'b0;
  logic clock_level = 1'b0;
  int   phase = 0;
  // Output names as a function: Icarus 12 has no array literals
  function automatic string output_names(input int i);
    output_names = i == 0 ? "EN_A" : i == 1 ? "MODE_A" : "RDY";
  endfunction
  bit   seen [1:2][0:2];

  sigrail_ctrl #(.N_HOLD(N_HOLD), .N_RDY(N_RDY)) dut (
    .CLK(clk), .RST_N(rst_n), .EN(en), .MODE(mode), .EN_A(en_a), .MODE_A(mode_a), .RDY(rdy)
  );

  function automatic logic level(input int code);
    case (code)
      0:       return 1'b0;
      1:       return 1'b1;
      2:       return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  function automatic string combination;
    string clock, text;
    case (CLOCK_CODE)
      0:       clock = "running";
      1:       clock = "low";
      2:       clock = "high";
      default: clock = "x";
    endcase
    $sformat(text, "EN %b MODE %b clock %s in reset, EN %0d MODE %0d after", level(EN_CODE),
             level(MODE_CODE), clock, EN_AFTER, MODE_AFTER);
    return text;
  endfunction

  always begin
    #(PERIOD / 2);
    if (clock_run)
      clk = clk === 1'b1 ? 1'b0 : 1'b1;
    else
      clk = clock_level;
  end

  // An output may be unknown only while it follows an unknown input at once
  task automatic sample;
    logic [2:0] outputs, passed;
    outputs = {en_a, mode_a, rdy};
    passed  = {$isunknown(en), $isunknown(mode), 1'b0};
    samples++;
    for (int i = 0; i < 3; i++)
      if (outputs[2 - i] !== 1'b0 && outputs[2 - i] !== 1'b1) begin
        if (passed[2 - i])
          allowed++;
        else if (!seen[phase][i]) begin
          seen[phase][i] = 1'b1;
          unknowns++;
          $display("reset test: FAIL at %0.3f ns, reset %0d: %s is %b (%s)", $realtime, phase,
                   output_names(i), outputs[2 - i], combination());
        end
      end
  endtask

  initial begin
    unknowns = 0;
    allowed  = 0;
    samples  = 0;
    for (int p = 1; p <= 2; p++)
      for (int i = 0; i < 3; i++)
        seen[p][i] = 1'b0;
  end

  always #10.0
    if (checking)
      sample();

  always @(en_a, mode_a, rdy)
    if (checking)
      #0.001 sample();

  // Assert reset, hold the combination, release it with known inputs, then run
  task automatic reset_with_combination;
    phase++;
    rst_n = 1'b0;
    checking = 1'b1;
    #SKEW;
    en = level(EN_CODE);
    mode = level(MODE_CODE);
    clock_run = CLOCK_CODE == 0;
    clock_level = CLOCK_CODE == 1 ? 1'b0 : CLOCK_CODE == 2 ? 1'b1 : 1'bx;
    #RESET;
    en = EN_AFTER[0];
    mode = MODE_AFTER[0];
    #SKEW;
    rst_n = 1'b1;
    if (!clock_run) begin
      #NO_CLOCK;
      clock_run = 1'b1;
    end
    repeat (RUN) @(posedge clk);
    #SKEW;
  endtask

  initial begin
    en = level(EN_CODE);
    mode = level(MODE_CODE);
    #(2 * PERIOD);

    // Power-up: every register starts unknown
    reset_with_combination();

    // Again from a running state, with RDY high and the hold counting
    en = 1'b1;
    mode = 1'b1;
    repeat (N_RDY + 10) @(posedge clk);
    #SKEW mode = 1'b0;
    repeat (5) @(posedge clk);
    reset_with_combination();
  end

endmodule

module reset_tb;

  localparam int CASES = 4 * 4 * 4 * 2 * 2;
  localparam real LENGTH = 40.0e3;   // ns, past both runs of every case

  int unknowns [CASES];
  int allowed [CASES];
  int samples [CASES];

  for (genvar c = 0; c < CASES; c++) begin : cases
    reset_case #(
      .EN_CODE(c % 4), .MODE_CODE(c / 4 % 4), .CLOCK_CODE(c / 16 % 4),
      .EN_AFTER(c / 64 % 2), .MODE_AFTER(c / 128 % 2)
    ) combination (.unknowns(unknowns[c]), .allowed(allowed[c]), .samples(samples[c]));
  end

  initial begin
    int total_unknowns, total_allowed, total_samples;
    $display("reset_tb: %0d combinations of EN, MODE and the clock in reset, and of EN and MODE after it", CASES);
    #(LENGTH);
    total_unknowns = 0;
    total_allowed = 0;
    total_samples = 0;
    for (int c = 0; c < CASES; c++) begin
      total_unknowns += unknowns[c];
      total_allowed += allowed[c];
      total_samples += samples[c];
    end

    // A case that never sampled counts as unknown
    for (int c = 0; c < CASES; c++)
      if (samples[c] < 1000) begin
        total_unknowns++;
        $display("reset test: FAIL: combination %0d took only %0d samples", c, samples[c]);
      end

    $display("reset_tb: %0d samples, %0d unknown outputs that follow an unknown input at once",
             total_samples, total_allowed);
    $display("reset_unknowns = %0d", total_unknowns);
    $finish;
  end

endmodule
