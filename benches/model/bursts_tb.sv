// sigrail model, 10 mA burst train

`timescale 1ns / 1ps

module bursts_tb;
  real vin = 1.8, vref = 1.2, vddao = 1.2, iload = 0.5e-6, vout;
  real t_stop_ms = 2.0, burst_us = 2.0, limit_mv = 120.0;
  int seed = 1;
  logic en = 1'b0, mode = 1'b1, clk = 1'b0, rst_n = 1'b0, rdy;

  real v_settled, v_low, dip_mv, worst_dip_mv, worst_gap_us, peak_mv, gap_us;
  // Gaps between bursts in us, as a function: Icarus 12 has no array literals
  function automatic real gaps_us(input int k);
    case (k)
      0: gaps_us = 2.0;
      1: gaps_us = 1.0;
      2: gaps_us = 0.5;
      3: gaps_us = 0.2;
      default: gaps_us = 0.1;
    endcase
  endfunction
  real dip_by_gap[5];
  int  count_by_gap[5];
  int  bursts, over_limit, pick;

  sigrail_rnm dut (
    .VIN(vin), .VSS(0.0), .VREF(vref), .VDD_AO(vddao), .EN(en), .MODE(mode), .CLK(clk),
    .RST_N(rst_n), .ILOAD(iload), .VOUT(vout), .RDY(rdy)
  );

  always #31.25 clk = ~clk;

  // Linear 10 ns load edge in 0.1 ns steps
  task automatic load_edge(input real from, input real to);
    for (int k = 1; k <= 100; k++) begin
      #0.1 iload = from + (to - from) * k / 100.0;
    end
  endtask

  // Track the lowest VOUT of the burst in progress
  always @(vout)
    if (vout < v_low)
      v_low = vout;

  initial begin
    void'($value$plusargs("VDD=%f", vin));
    void'($value$plusargs("STOP_MS=%f", t_stop_ms));
    void'($value$plusargs("SEED=%d", seed));
    for (int k = 0; k < 5; k++) begin
      dip_by_gap[k] = 0.0;
      count_by_gap[k] = 0;
    end
    worst_dip_mv = 0.0;
    peak_mv = 0.0;
    bursts = 0;
    over_limit = 0;

    // Start up in fast mode
    #100 rst_n = 1'b1;
    en = 1'b1;
    wait (rdy);
    #2000;
    v_settled = vout;
    $display("started: RDY at %0.2f us, VOUT %0.4f V", $realtime / 1e3, vout);

    // Bursts of 2 us with gaps drawn from the five values, dips read from the settled level
    gap_us = 2.0;
    pick = 0;
    while ($realtime < t_stop_ms * 1e6) begin
      v_low = vout;
      load_edge(0.5e-6, 10e-3);
      #(burst_us * 1e3 - 10);
      dip_mv = 1e3 * (v_settled - v_low);
      load_edge(10e-3, 0.5e-6);
      bursts++;
      if (dip_mv > dip_by_gap[pick])
        dip_by_gap[pick] = dip_mv;
      count_by_gap[pick]++;
      if (dip_mv > worst_dip_mv) begin
        worst_dip_mv = dip_mv;
        worst_gap_us = gap_us;
      end
      if (dip_mv > limit_mv)
        over_limit++;

      // Next gap, and the overshoot after this release
      pick = $urandom(seed) % 5;
      seed = seed + 1;
      gap_us = gaps_us(pick);
      v_low = 99.0;
      fork
        begin : watch_peak
          forever begin
            @(vout);
            if (1e3 * (vout - v_settled) > peak_mv)
              peak_mv = 1e3 * (vout - v_settled);
          end
        end
        #(gap_us * 1e3 - 10);
      join_any
      disable watch_peak;
    end

    $display("bursts = %0d", bursts);
    for (int k = 0; k < 5; k++)
      $display("burst_undershoot_gap_%0dns_mv = %0.3f", $rtoi(gaps_us(k) * 1e3), dip_by_gap[k]);
    $display("burst_undershoot_mv = %0.3f", worst_dip_mv);
    $display("burst_worst_gap_us = %0.2f", worst_gap_us);
    $display("burst_overshoot_mv = %0.3f", peak_mv);
    $display("bursts_over_limit = %0d", over_limit);
    $display("vddao_faults = %0d", dut.vddao_faults);
    if (over_limit > 0)
      $display("FAIL: %0d of %0d bursts undershoot more than %0.0f mV", over_limit, bursts, limit_mv);
    else
      $display("PASS: every burst within %0.0f mV", limit_mv);
    $finish;
  end
endmodule
