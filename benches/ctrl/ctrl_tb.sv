// sigrail controller testbench

`timescale 1ns / 1ps

module ctrl_tb;

  localparam int  N_HOLD    = 16;
  localparam int  N_RDY     = 96;
  localparam real PERIOD    = 62.5;    // 16 MHz
  localparam real SKEW      = 20.0;    // input changes after each rising edge
  localparam real PULSE     = 5.0;     // shorter than a clock period
  localparam real VOUT_LOW  = 1.176;   // 1.20 V - 2 %
  localparam real VOUT_HIGH = 1.224;   // 1.20 V + 2 %
  localparam real TIME_OUT  = 5.0e6;   // ns

  localparam real FAST_PERIOD = 10.0;  // random run, controllers alone
  localparam int  RANDOM_SEED = 20261224;

  // Drive the regulator model, which holds the controller
  real  vin = 1.8, vref = 1.2, vddao = 1.2, iload = 1e-3, vout;
  logic clk = 1'b0, rst_n = 1'b1, en = 1'b0, mode = 1'b0, rdy;
  bit   clock_on = 1'b1, armed = 1'b0;

  sigrail_rnm #(.N_HOLD(N_HOLD), .N_RDY(N_RDY)) dut (
    .VIN(vin), .VSS(0.0), .VREF(vref), .VDD_AO(vddao), .EN(en), .MODE(mode), .CLK(clk),
    .RST_N(rst_n), .ILOAD(iload), .VOUT(vout), .RDY(rdy)
  );

  always begin
    #(PERIOD / 2);
    if (clock_on)
      clk = ~clk;
  end

  // Run controllers with other counts on the same inputs
  logic en_a_short, mode_a_short, rdy_short, en_a_long, mode_a_long, rdy_long;

  sigrail_ctrl #(.N_HOLD(1), .N_RDY(1)) ctrl_short (
    .CLK(clk), .RST_N(rst_n), .EN(en), .MODE(mode),
    .EN_A(en_a_short), .MODE_A(mode_a_short), .RDY(rdy_short)
  );

  sigrail_ctrl #(.N_HOLD(15), .N_RDY(127)) ctrl_long (
    .CLK(clk), .RST_N(rst_n), .EN(en), .MODE(mode),
    .EN_A(en_a_long), .MODE_A(mode_a_long), .RDY(rdy_long)
  );

  ctrl_compare #(.NAME("model"), .N_HOLD(N_HOLD), .N_RDY(N_RDY)) check_model (
    .CLK(clk), .RST_N(rst_n), .EN(en), .MODE(mode),
    .EN_A(dut.u_ctrl.EN_A), .MODE_A(dut.u_ctrl.MODE_A), .RDY(rdy), .armed
  );

  ctrl_compare #(.NAME("short counts"), .N_HOLD(1), .N_RDY(1)) check_short (
    .CLK(clk), .RST_N(rst_n), .EN(en), .MODE(mode),
    .EN_A(en_a_short), .MODE_A(mode_a_short), .RDY(rdy_short), .armed
  );

  ctrl_compare #(.NAME("long counts"), .N_HOLD(15), .N_RDY(127)) check_long (
    .CLK(clk), .RST_N(rst_n), .EN(en), .MODE(mode),
    .EN_A(en_a_long), .MODE_A(mode_a_long), .RDY(rdy_long), .armed
  );

  // Run controllers alone on a faster clock with random inputs
  logic fast_clk = 1'b0, fast_rst_n = 1'b1, fast_en = 1'b0, fast_mode = 1'b0;
  bit   fast_clock_on = 1'b1, fast_armed = 1'b0;
  logic [2:0] fast_en_a, fast_mode_a, fast_rdy;

  always begin
    #(FAST_PERIOD / 2);
    if (fast_clock_on)
      fast_clk = ~fast_clk;
  end

  sigrail_ctrl #(.N_HOLD(N_HOLD), .N_RDY(N_RDY)) random_0 (
    .CLK(fast_clk), .RST_N(fast_rst_n), .EN(fast_en), .MODE(fast_mode),
    .EN_A(fast_en_a[0]), .MODE_A(fast_mode_a[0]), .RDY(fast_rdy[0])
  );

  sigrail_ctrl #(.N_HOLD(1), .N_RDY(1)) random_1 (
    .CLK(fast_clk), .RST_N(fast_rst_n), .EN(fast_en), .MODE(fast_mode),
    .EN_A(fast_en_a[1]), .MODE_A(fast_mode_a[1]), .RDY(fast_rdy[1])
  );

  sigrail_ctrl #(.N_HOLD(3), .N_RDY(5)) random_2 (
    .CLK(fast_clk), .RST_N(fast_rst_n), .EN(fast_en), .MODE(fast_mode),
    .EN_A(fast_en_a[2]), .MODE_A(fast_mode_a[2]), .RDY(fast_rdy[2])
  );

  ctrl_compare #(.NAME("random, default counts"), .N_HOLD(N_HOLD), .N_RDY(N_RDY)) check_random_0 (
    .CLK(fast_clk), .RST_N(fast_rst_n), .EN(fast_en), .MODE(fast_mode),
    .EN_A(fast_en_a[0]), .MODE_A(fast_mode_a[0]), .RDY(fast_rdy[0]), .armed(fast_armed)
  );

  ctrl_compare #(.NAME("random, short counts"), .N_HOLD(1), .N_RDY(1)) check_random_1 (
    .CLK(fast_clk), .RST_N(fast_rst_n), .EN(fast_en), .MODE(fast_mode),
    .EN_A(fast_en_a[1]), .MODE_A(fast_mode_a[1]), .RDY(fast_rdy[1]), .armed(fast_armed)
  );

  ctrl_compare #(.NAME("random, counts 3 and 5"), .N_HOLD(3), .N_RDY(5)) check_random_2 (
    .CLK(fast_clk), .RST_N(fast_rst_n), .EN(fast_en), .MODE(fast_mode),
    .EN_A(fast_en_a[2]), .MODE_A(fast_mode_a[2]), .RDY(fast_rdy[2]), .armed(fast_armed)
  );

  // Check VOUT each time RDY rises
  int  vout_failures = 0, rdy_rises = 0;
  real vout_lowest = 99.0, vout_highest = -99.0;

  always @(posedge rdy)
    if (armed) begin
      rdy_rises++;
      vout_lowest = vout < vout_lowest ? vout : vout_lowest;
      vout_highest = vout > vout_highest ? vout : vout_highest;
      if (vout < VOUT_LOW || vout > VOUT_HIGH) begin
        vout_failures++;
        $display("model: FAIL at %0.3f ns: RDY rose with VOUT at %0.4f V, outside %0.3f to %0.3f V",
                 $realtime, vout, VOUT_LOW, VOUT_HIGH);
      end
    end

  // Report progress
  task automatic section(input string name);
    $display("ctrl_tb: %0.3f us, %s", $realtime / 1e3, name);
  endtask

  // Wait n rising edges, then the input skew
  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
    #SKEW;
  endtask

  task automatic pulse_en;
    en = ~en;
    #PULSE en = ~en;
  endtask

  task automatic pulse_mode;
    mode = ~mode;
    #PULSE mode = ~mode;
  endtask

  task automatic pulse_reset;
    rst_n = 1'b0;
    #PULSE rst_n = 1'b1;
  endtask

  // Stop the clock at its present level
  task automatic stop_clock;
    clock_on = 1'b0;
  endtask

  task automatic start_clock;
    clock_on = 1'b1;
    cycles(1);
  endtask

  task automatic ready_up;
    cycles(N_RDY + 6);
  endtask

  task automatic hold_out;
    cycles(N_HOLD + 6);
  endtask

  bit directed_done = 1'b0;
  // Gaps between bursts in cycles, as a function: Icarus 12 has no array literals
  localparam int N_GAPS = 9;
  function automatic int gap_list(input int i);
    case (i)
      0: gap_list = N_HOLD - 4;
      1: gap_list = N_HOLD - 1;
      2: gap_list = N_HOLD;
      3: gap_list = N_HOLD + 1;
      4: gap_list = N_HOLD + 2;
      5: gap_list = N_HOLD + 3;
      6: gap_list = 2 * N_HOLD;
      7: gap_list = 1;
      default: gap_list = 0;
    endcase
  endfunction

  initial begin
    section("reset with the clock running");
    cycles(2);
    rst_n = 1'b0;
    armed = 1'b1;
    cycles(5);
    rst_n = 1'b1;
    hold_out;

    section("EN then MODE, economy start-up at 1 mA");
    iload = 1e-3;
    en = 1'b1;
    ready_up;
    mode = 1'b1;
    cycles(1);
    iload = 10e-3;
    cycles(20);
    iload = 1e-3;
    mode = 1'b0;
    hold_out;
    en = 1'b0;
    cycles(40);

    section("MODE then EN, fast start-up at 10 mA");
    mode = 1'b1;
    cycles(3);
    en = 1'b1;
    iload = 10e-3;
    ready_up;
    iload = 1e-3;
    cycles(2);
    mode = 1'b0;
    hold_out;
    en = 1'b0;
    cycles(40);

    section("MODE while EN is low");
    mode = 1'b1;
    cycles(10);
    mode = 1'b0;
    cycles(N_HOLD / 2);
    mode = 1'b1;
    cycles(1);
    mode = 1'b0;
    hold_out;

    section("EN and MODE in the same instant and the same cycle");
    iload = 0.5e-6;
    en = 1'b1;
    mode = 1'b1;
    ready_up;
    en = 1'b0;
    mode = 1'b0;
    hold_out;
    en = 1'b1;
    #10 mode = 1'b1;
    cycles(N_RDY + 6);
    mode = 1'b0;
    #10 en = 1'b0;
    cycles(N_HOLD / 2);
    en = 1'b1;
    #10 mode = 1'b1;
    #10 mode = 1'b0;
    ready_up;
    en = 1'b0;
    #10 mode = 1'b1;
    #10 en = 1'b1;
    ready_up;
    mode = 1'b0;
    en = 1'b0;
    #10 en = 1'b1;
    ready_up;
    iload = 1e-3;

    section("short pulses on EN");
    en = 1'b0;
    cycles(10);
    pulse_en;
    cycles(4);
    en = 1'b1;
    cycles(1);
    en = 1'b0;
    cycles(4);
    en = 1'b1;
    cycles(2);
    en = 1'b0;
    cycles(4);
    en = 1'b1;
    ready_up;
    pulse_en;
    cycles(2);
    pulse_en;
    ready_up;

    section("short pulses on MODE");
    pulse_mode;
    cycles(3);
    pulse_mode;
    hold_out;
    mode = 1'b1;
    cycles(1);
    mode = 1'b0;
    hold_out;
    mode = 1'b1;
    cycles(2);
    mode = 1'b0;
    hold_out;
    mode = 1'b1;
    cycles(4);
    pulse_mode;
    cycles(2);
    mode = 1'b0;
    cycles(1);
    mode = 1'b1;
    cycles(3);
    mode = 1'b0;
    hold_out;

    section("bursts with gaps around N_HOLD");
    for (int i = 0; i < N_GAPS; i++) begin
      mode = 1'b1;
      cycles(1);
      iload = 10e-3;
      cycles(8);
      iload = 1e-3;
      mode = 1'b0;
      cycles(gap_list(i));
    end
    hold_out;

    section("reset before, during and after RDY");
    en = 1'b0;
    cycles(4);
    rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    cycles(2);
    en = 1'b1;
    cycles(40);
    rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    ready_up;
    rst_n = 1'b0;
    cycles(N_RDY + 6);
    rst_n = 1'b1;
    ready_up;
    pulse_reset;
    ready_up;
    cycles(N_RDY - 1);
    rst_n = 1'b0;
    cycles(1);
    rst_n = 1'b1;
    ready_up;

    section("reset with MODE high and during the hold");
    mode = 1'b1;
    cycles(4);
    rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    cycles(4);
    mode = 1'b0;
    cycles(5);
    rst_n = 1'b0;
    cycles(2);
    rst_n = 1'b1;
    cycles(N_HOLD / 2);
    rst_n = 1'b0;
    #10 mode = 1'b1;
    cycles(2);
    rst_n = 1'b1;
    #10 mode = 1'b0;
    hold_out;
    ready_up;

    section("reset and EN in the same instant");
    rst_n = 1'b0;
    en = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    en = 1'b1;
    ready_up;
    rst_n = 1'b0;
    #10 en = 1'b0;
    #10 rst_n = 1'b1;
    #10 en = 1'b1;
    ready_up;

    section("clock stopped low");
    en = 1'b0;
    cycles(4);
    en = 1'b1;
    cycles(30);
    @(negedge clk);
    #SKEW stop_clock;
    #(32 * PERIOD);
    mode = 1'b1;
    #(8 * PERIOD);
    mode = 1'b0;
    #(32 * PERIOD);
    pulse_mode;
    #(8 * PERIOD);
    en = 1'b0;
    #(8 * PERIOD);
    en = 1'b1;
    #(8 * PERIOD);
    pulse_en;
    #(8 * PERIOD);
    pulse_reset;
    #(8 * PERIOD);
    rst_n = 1'b0;
    #(8 * PERIOD);
    rst_n = 1'b1;
    #(8 * PERIOD);
    start_clock;
    ready_up;
    hold_out;

    section("clock stopped high");
    cycles(1);
    stop_clock;
    #(16 * PERIOD);
    mode = 1'b1;
    #(4 * PERIOD);
    mode = 1'b0;
    #(4 * PERIOD);
    pulse_en;
    #(16 * PERIOD);
    start_clock;
    ready_up;
    hold_out;
    en = 1'b0;
    cycles(10);

    section("economy start-up at no load");
    iload = 0.5e-6;
    en = 1'b1;
    ready_up;
    en = 1'b0;
    cycles(10);
    iload = 1e-3;

    directed_done = 1'b1;
  end

  // Draw random input changes and clock stops from a fixed seed
  int seed = RANDOM_SEED, random_steps = 0;
  bit random_done = 1'b0;

  // Keep input changes 1 ns or more from any clock edge, running or not
  task automatic clear_of_edges;
    real phase;
    phase = $realtime - (FAST_PERIOD / 2) * $floor($realtime / (FAST_PERIOD / 2));
    if (phase < 1.0)
      #(1.5 - phase);
    else if (phase > 3.5)
      #(FAST_PERIOD / 2 - phase + 1.5);
  endtask

  task automatic fast_wait;
    int choice, count;
    choice = $unsigned($random(seed)) % 10;
    count = choice < 6 ? $unsigned($random(seed)) % 6 :
            choice < 9 ? $unsigned($random(seed)) % 40 : 90 + $unsigned($random(seed)) % 40;
    if (fast_clock_on)
      repeat (count) @(posedge fast_clk);
    else
      #(FAST_PERIOD * count);
    #(0.1 * ($unsigned($random(seed)) % 50));
    clear_of_edges;
  endtask

  initial begin
    int action;
    #(FAST_PERIOD * 3 + 2.0);
    fast_rst_n = 1'b0;
    fast_armed = 1'b1;
    #(FAST_PERIOD * 3);
    fast_rst_n = 1'b1;
    while (!directed_done) begin
      action = $unsigned($random(seed)) % 20;
      case (action)
        0, 1, 2, 3, 4, 5:  fast_en = ~fast_en;
        6, 7, 8, 9, 10:    fast_mode = ~fast_mode;
        11:                begin fast_en = ~fast_en; fast_mode = ~fast_mode; end
        12:                begin fast_en = ~fast_en; #(0.5) fast_en = ~fast_en; end
        13:                begin fast_mode = ~fast_mode; #(0.5) fast_mode = ~fast_mode; end
        14:                fast_rst_n = 1'b0;
        15:                fast_rst_n = 1'b1;
        16:                begin fast_rst_n = 1'b0; #(0.5) fast_rst_n = 1'b1; end
        17:                fast_clock_on = ~fast_clock_on;
        default:           fast_rst_n = 1'b1;
      endcase
      random_steps++;
      fast_wait;
    end
    random_done = 1'b1;
  end

  // Add up the failures
  int failures, compares;

  initial begin
    wait (directed_done && random_done);
    #(PERIOD);

    failures = check_model.failures + check_short.failures + check_long.failures +
               check_random_0.failures + check_random_1.failures + check_random_2.failures +
               vout_failures;
    compares = check_model.compares + check_short.compares + check_long.compares +
               check_random_0.compares + check_random_1.compares + check_random_2.compares;

    // Count checks that never ran as failures
    if (rdy_rises < 10) begin
      failures++;
      $display("model: FAIL: RDY rose only %0d times, too few for the VOUT check", rdy_rises);
    end
    if (random_steps < 500) begin
      failures++;
      $display("random run: FAIL: only %0d random steps", random_steps);
    end
    if (dut.vddao_faults != 0) begin
      failures++;
      $display("model: FAIL: the model reported %0d VDD_AO faults", dut.vddao_faults);
    end

    $display("ctrl_tb: %0d comparisons with the reference, %0d RDY rises with VOUT checked, %0d random steps",
             compares, rdy_rises, random_steps);
    $display("ctrl_tb: VOUT from %0.4f to %0.4f V at the RDY rises", vout_lowest, vout_highest);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(TIME_OUT);
    $fatal(1, "ctrl_tb: not finished after %0.1f us", TIME_OUT / 1e3);
  end

endmodule
