// sigrail model, fast load step

`timescale 1ns / 1ps

module step_tb;
  real vin = 1.8, vref = 1.2, vddao = 1.2, iload = 0.5e-6, vout;
  real t_step = 10e-6, t_edge = 10e-9, i_step = 10e-3, t_stop = 15e-6, vdd = 1.8;
  real t_release = 13e-6;
  logic en = 1'b0, mode = 1'b1, clk = 1'b0, rst_n = 1'b0, rdy;
  real v_start, v_min, v_max_release, v_max;
  real t;

  sigrail_rnm dut (
    .VIN(vin), .VSS(0.0), .VREF(vref), .VDD_AO(vddao), .EN(en), .MODE(mode), .CLK(clk),
    .RST_N(rst_n), .ILOAD(iload), .VOUT(vout), .RDY(rdy)
  );

  always #31.25 clk = ~clk;

  initial begin
    void'($value$plusargs("VDD=%f", vdd));
    void'($value$plusargs("ISTEP=%f", i_step));
    void'($value$plusargs("VDD_AO=%f", vddao));
    vin = vdd;
    #100 rst_n = 1'b1;
    en = 1'b1;
  end

  // Load: 0.5 uA idle, a linear edge to the step current, and back
  always #0.01 begin
    t = $realtime * 1e-9;
    if (t < t_step)
      iload = 0.5e-6;
    else if (t < t_step + t_edge)
      iload = 0.5e-6 + (i_step - 0.5e-6) * (t - t_step) / t_edge;
    else if (t < t_release)
      iload = i_step;
    else if (t < t_release + t_edge)
      iload = i_step - (i_step - 0.5e-6) * (t - t_release) / t_edge;
    else
      iload = 0.5e-6;
  end

  initial begin
    v_min = 99.0;
    v_max = -99.0;
    #(t_step * 1e9 - 500);
    v_start = 0.0;
    repeat (500) begin
      #1 v_start = v_start + vout / 500.0;
    end
    while ($realtime < t_release * 1e9) begin
      #0.01 if (vout < v_min) v_min = vout;
      if (vout > v_max && $realtime > t_step * 1e9 + 10) v_max = vout;
    end
    $display("vstart = %0.6f", v_start);
    $display("undershoot_mv = %0.3f", 1e3 * (v_start - v_min));
    $display("overshoot_mv = %0.3f", 1e3 * (v_max - v_start));
    $finish;
  end
endmodule
