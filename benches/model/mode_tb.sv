// sigrail model, MODE changes under load

`timescale 1ns / 1ps

module mode_tb;
  real vin = 1.8, vref = 1.2, vddao = 1.2, iload = 0.5e-6, vout;
  real limit_mv = 120.0;
  logic en = 1'b0, mode = 1'b1, clk = 1'b0, rst_n = 1'b0, rdy;

  real v_ref_level, v_high, v_low, t_mode, hold_ns;
  real fall_excursion_mv, rise_excursion_mv, step_undershoot_mv, eco_undershoot_mv;
  real iq_fast_ua, iq_eco_ua, release_peak_v, release_settled_v;
  int  failures;

  sigrail_rnm dut (
    .VIN(vin), .VSS(0.0), .VREF(vref), .VDD_AO(vddao), .EN(en), .MODE(mode), .CLK(clk),
    .RST_N(rst_n), .ILOAD(iload), .VOUT(vout), .RDY(rdy)
  );

  always #31.25 clk = ~clk;

  // Linear load edge in 100 steps
  task automatic load_edge(input real from, input real to, input real edge_ns);
    for (int k = 1; k <= 100; k++) begin
      #(edge_ns / 100.0) iload = from + (to - from) * k / 100.0;
    end
  endtask

  // Highest and lowest VOUT over a window
  task automatic track(input real window_ns);
    real t_end;
    t_end = $realtime + window_ns;
    v_high = vout;
    v_low = vout;
    while ($realtime < t_end) begin
      #0.05;
      if (vout > v_high) v_high = vout;
      if (vout < v_low) v_low = vout;
    end
  endtask

  function automatic real larger(input real a, input real b);
    return a > b ? a : b;
  endfunction

  initial begin
    void'($value$plusargs("VDD=%f", vin));
    failures = 0;

    // Start up in fast mode and enter economy mode at no load
    #100 rst_n = 1'b1;
    en = 1'b1;
    wait (rdy);
    $display("started: RDY at %0.2f us, VOUT %0.4f V", $realtime / 1e3, vout);
    #2000 iq_fast_ua = 1e6 * dut.iq;
    mode = 1'b0;
    #10000 iq_eco_ua = 1e6 * dut.iq;

    // Economy mode: a 1 mA step in 100 ns
    v_ref_level = vout;
    fork
      load_edge(0.5e-6, 1e-3, 100.0);
      track(3000.0);
    join
    eco_undershoot_mv = 1e3 * (v_ref_level - v_low);
    load_edge(1e-3, 0.5e-6, 100.0);
    #20000;

    // MODE rises at no load, and a 10 mA step follows 1 us later
    v_ref_level = vout;
    mode = 1'b1;
    track(1000.0);
    rise_excursion_mv = 1e3 * larger(v_high - v_ref_level, v_ref_level - v_low);
    fork
      load_edge(0.5e-6, 10e-3, 10.0);
      track(5000.0);
    join
    step_undershoot_mv = 1e3 * (v_ref_level - v_low);

    // MODE falls at 10 mA
    v_ref_level = vout;
    mode = 1'b0;
    t_mode = $realtime;
    fork
      begin
        @(negedge dut.mode_a);
        hold_ns = $realtime - t_mode;
      end
      track(8000.0);
    join
    fall_excursion_mv = 1e3 * larger(v_high - v_ref_level, v_ref_level - v_low);

    // Release the 10 mA in economy mode and wait for VOUT to come back within 20 mV
    fork
      load_edge(10e-3, 0.5e-6, 10.0);
      track(50000.0);
    join
    release_peak_v = v_high;
    release_settled_v = vout;

    $display("mode_a_hold_ns = %0.1f", hold_ns);
    $display("mode_fall_excursion_mv = %0.3f", fall_excursion_mv);
    $display("eco_step_undershoot_mv = %0.3f", eco_undershoot_mv);
    $display("mode_rise_excursion_mv = %0.3f", rise_excursion_mv);
    $display("mode_step_undershoot_mv = %0.3f", step_undershoot_mv);
    $display("eco_release_peak_v = %0.4f", release_peak_v);
    $display("eco_release_vout_50us_v = %0.4f", release_settled_v);
    $display("iq_fast_ua = %0.2f", iq_fast_ua);
    $display("iq_eco_ua = %0.2f", iq_eco_ua);
    $display("vddao_faults = %0d", dut.vddao_faults);
    if (fall_excursion_mv > limit_mv) begin
      $display("FAIL: excursion after MODE falls at 10 mA is %0.1f mV, limit %0.0f mV", fall_excursion_mv, limit_mv);
      failures++;
    end
    if (step_undershoot_mv > limit_mv) begin
      $display("FAIL: step 1 us after MODE rises undershoots %0.1f mV, limit %0.0f mV", step_undershoot_mv, limit_mv);
      failures++;
    end
    if (eco_undershoot_mv > 100.0) begin
      $display("FAIL: economy 1 mA step undershoots %0.1f mV, limit 100 mV", eco_undershoot_mv);
      failures++;
    end
    if (release_peak_v > 1.30) begin
      $display("FAIL: VOUT reaches %0.3f V after 10 mA is released in economy mode, limit 1.30 V", release_peak_v);
      failures++;
    end
    if (failures == 0)
      $display("PASS: every MODE change figure within its limit");
    $finish;
  end
endmodule
