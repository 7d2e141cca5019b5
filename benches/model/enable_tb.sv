// sigrail model, enable, disable and VDD_AO checks

`timescale 1ns / 1ps

module enable_tb;
  real vin = 1.8, vref = 1.2, vddao_supply = 1.2, iload = 0.5e-6;
  real vout;
  logic tie = 1'b0;
  logic en = 1'b0, mode = 1'b1, clk = 1'b0, rst_n = 1'b0, rdy;
  wire real vddao = tie ? vout : vddao_supply;

  real t_enable, t_settled, v_peak;

  // Loads in A, as a function: Icarus 12 has no array literals
  function automatic real loads(input int k);
    loads = k == 0 ? 0.5e-6 : k == 1 ? 1e-3 : 10e-3;
  endfunction
  int failures = 0, faults_before;

  sigrail_rnm dut (
    .VIN(vin), .VSS(0.0), .VREF(vref), .VDD_AO(vddao), .EN(en), .MODE(mode), .CLK(clk),
    .RST_N(rst_n), .ILOAD(iload), .VOUT(vout), .RDY(rdy)
  );

  always #31.25 clk = ~clk;

  // Time from EN to the last exit from the 2% band, and the peak, over 8 us
  task automatic start_up(output real settle_us, output real peak_v);
    real t_end;
    en = 1'b1;
    t_enable = $realtime;
    t_settled = $realtime;
    peak_v = 0.0;
    t_end = $realtime + 8000.0;
    while ($realtime < t_end) begin
      #1;
      if (vout < 1.176 || vout > 1.224) t_settled = $realtime;
      if (vout > peak_v) peak_v = vout;
    end
    settle_us = (t_settled - t_enable) / 1e3;
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      $display("FAIL: %s", what);
      failures++;
    end
  endtask

  initial begin
    real settle_us, peak_v, v_start;
    void'($value$plusargs("VDD=%f", vin));
    #100 rst_n = 1'b1;

    // Enable in fast mode at three loads, then disable with the load still drawn
    for (int k = 0; k < 3; k++) begin
      iload = loads(k);
      start_up(settle_us, peak_v);
      $display("start_settle_%0dua_us = %0.3f", $rtoi(loads(k) * 1e6), settle_us);
      $display("start_peak_%0dua_v = %0.4f", $rtoi(loads(k) * 1e6), peak_v);
      check(settle_us <= 5.0, "start-up settles later than 5 us");
      check(peak_v <= 1.30, "start-up peak above 1.30 V");
      check(rdy, "RDY low after the start-up");
      v_start = vout;
      en = 1'b0;
      #1 check(!rdy, "RDY still high after EN fell");
      #4000;
      $display("disabled_vout_%0dua_v = %0.4f", $rtoi(loads(k) * 1e6), vout);
      if (loads(k) >= 1e-3)
        check(vout < 0.01, "VOUT not at 0 V 4 us after disable under load");
      else
        check(vout <= v_start, "VOUT rose while disabled");
      iload = 1e-3;
      #2000 iload = loads(k);
    end

    // VDD_AO absent while EN is high
    $display("checking the VDD_AO flags: the model reports each fault below");
    faults_before = dut.vddao_faults;
    vddao_supply = 0.0;
    iload = 0.5e-6;
    en = 1'b1;
    #3000;
    check(dut.vddao_faults == faults_before + 1, "VDD_AO at 0 V with EN high not flagged once");
    check(vout < 0.01, "VOUT rose without VDD_AO");
    en = 1'b0;
    vddao_supply = 1.2;
    #1000;

    // VDD_AO tied to VOUT from the start: the regulator never starts
    faults_before = dut.vddao_faults;
    tie = 1'b1;
    en = 1'b1;
    #8000;
    check(dut.vddao_faults > faults_before, "VDD_AO tied to VOUT from the start not flagged");
    check(vout < 0.01, "VOUT rose with VDD_AO tied to it");
    en = 1'b0;
    tie = 1'b0;
    #1000;

    // VDD_AO moved onto VOUT once the regulator runs, then a load step
    start_up(settle_us, peak_v);
    faults_before = dut.vddao_faults;
    tie = 1'b1;
    #1000 iload = 10e-3;
    #3000 iload = 0.5e-6;
    #3000;
    check(dut.vddao_faults > faults_before, "VDD_AO moved onto a running VOUT not flagged");
    $display("vddao_faults = %0d", dut.vddao_faults);

    if (failures == 0)
      $display("PASS: enable, disable and VDD_AO checks");
    $finish;
  end
endmodule
