// sigrail model, fast load step

`timescale 1ns / 1ps

module step_tb;
  real vin = 1.8, vref = 1.2, vddao = 1.2, iload = 0.5e-6, vout;
  real t_step = 10e-6, t_edge = 10e-9, i_step = 10e-3, t_stop = 15e-6, vdd = 1.8;
  real t_release = 13e-6;
  logic en = 1'b0, mode = 1'b1, clk = 1'b0, rst_n = 1'b0, rdy;
  real v_start, v_min, v_max_release, v_max;
  real t;

  // Recorded load: seconds and amperes, one pair a line, in rising time
  string load_file, trace_file;
  real load_times[$], load_amps[$];
  int row = 0, trace = 0;

  sigrail_rnm dut (
    .VIN(vin), .VSS(0.0), .VREF(vref), .VDD_AO(vddao), .EN(en), .MODE(mode), .CLK(clk),
    .RST_N(rst_n), .ILOAD(iload), .VOUT(vout), .RDY(rdy)
  );

  always #31.25 clk = ~clk;

  initial begin
    void'($value$plusargs("VDD=%f", vdd));
    void'($value$plusargs("ISTEP=%f", i_step));
    void'($value$plusargs("VDD_AO=%f", vddao));
    if ($value$plusargs("LOAD=%s", load_file))
      read_load(load_file);
    if ($value$plusargs("TRACE=%s", trace_file))
      trace = $fopen(trace_file, "w");
    vin = vdd;
    #100 rst_n = 1'b1;
    en = 1'b1;
  end

  task automatic read_load(input string path);
    int fd;
    real time_s, amps;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "step_tb: cannot open the load table %s", path);
    while ($fscanf(fd, "%f %f", time_s, amps) == 2) begin
      if (load_times.size() > 0 && time_s < load_times[$])
        $fatal(1, "step_tb: the load table goes back in time at %g s", time_s);
      load_times.push_back(time_s);
      load_amps.push_back(amps);
    end
    if (!$feof(fd) || load_times.size() < 2)
      $fatal(1, "step_tb: %s is not a table of time and current", path);
    $fclose(fd);
    $display("load table: %0d points from %g to %g s", load_times.size(), load_times[0], load_times[$]);
  endtask

  // Recorded load, held at its ends and linear between points
  function automatic real recorded_load(input real time_s);
    if (time_s <= load_times[0])
      return load_amps[0];
    if (time_s >= load_times[$])
      return load_amps[$];
    while (load_times[row + 1] < time_s)
      row++;
    return load_amps[row] + (load_amps[row + 1] - load_amps[row]) *
           (time_s - load_times[row]) / (load_times[row + 1] - load_times[row]);
  endfunction

  // Load: 0.5 uA idle, a linear edge to the step current, and back, unless a table is given
  always #0.01 begin
    t = $realtime * 1e-9;
    if (load_times.size() > 0)
      iload = recorded_load(t);
    else if (t < t_step)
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

  // Write the step's first 100 ns for comparison with the transistors
  always #0.05 begin
    if (trace != 0 && $realtime >= t_step * 1e9 - 5 && $realtime <= t_step * 1e9 + 100)
      $fdisplay(trace, "%.5e %.6f %.6f %.6e %.6e %0d", $realtime * 1e-9, vout, dut.vg, iload, dut.ipass, dut.boost);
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
    if (trace != 0)
      $fclose(trace);
    $finish;
  end
endmodule
