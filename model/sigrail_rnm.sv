// sigrail real-number model

`timescale 1ns / 1ps

module sigrail_rnm #(
  parameter int N_HOLD = 16,
  parameter int N_RDY  = 96
) (
  input  real  VIN,
  input  real  VSS,
  input  real  VREF,
  input  real  VDD_AO,
  input  logic EN,
  input  logic MODE,
  input  logic CLK,
  input  logic RST_N,
  input  real  ILOAD,   // load current drawn from VOUT, in A
  output real  VOUT,
  output logic RDY
);

  logic en_a, mode_a;

  sigrail_ctrl #(.N_HOLD(N_HOLD), .N_RDY(N_RDY)) u_ctrl (
    .CLK, .RST_N, .EN, .MODE, .EN_A(en_a), .MODE_A(mode_a), .RDY
  );

  // Parameters in SI units; each can be set with +NAME=value
  // Printed by the model bench at tt on the extracted core
  real COUT           = 100e-12;  // output capacitance, F
  real FC_FAST        = 32.42e6;  // loop 1 crossover at I_FC, fast mode, Hz
  real ZERO_RATIO     = 0.8878;   // loop 1 crossover over its integrator zero, fast mode
  real VT_PASS        = 0.5714;   // pass device threshold (VSG), V
  real K_PASS         = 0.03547;  // pass device square-law factor, A/V^2
  real SLOPE_PASS     = 0.06725;  // pass device subthreshold slope (2 n kT/q), V
  real I_FVF          = 17.20e-6; // FVF branch current through the pass device, fast mode, A
  real SR_BOOST_FAST  = 10.20e6;  // VG fall rate with the boost at zero VOUT slope, fast mode, V/s
  real G_BOOST_FAST   = 4.218;    // VG fall rate per VOUT fall rate with the boost, fast mode
  real V_BOOST        = 0.01557;  // VOUT dip that arms the slope detector, V
  real T_BOOST        = 0.8346e-9; // slope detector delay from VOUT to the boost, s
  real IQ_FAST        = 137.1e-6; // quiescent current, fast mode, A
  real IQ_ECO         = 32.65e-6; // quiescent current, economy mode, A

  // Economy mode, from the core block benches at typical on the schematic core
  real FC_ECO         = 17e6;     // loop 1 crossover at I_FC, economy mode, Hz
  real ZERO_RATIO_ECO = 1.26;     // loop 1 crossover over its integrator zero, economy mode
  real I_FVF_ECO      = 3e-6;     // FVF branch current, economy mode, A
  real SR_BOOST_ECO   = 14e6;     // VG fall rate with the boost, economy mode, V/s
  real G_BOOST_ECO    = 0.0;      // VG fall rate per VOUT fall rate, economy mode
  real SR_RISE_ECO    = 15e6;     // VG rise rate, economy mode, V/s

  // Both modes
  real I_FC           = 1e-3;     // load at which FC_FAST and FC_ECO hold, A
  real SR_RISE_FAST   = 23e6;     // VG rise rate, fast mode, from a forced VOUT ramp at tt, V/s
  real SR_FALL_FAST   = 20e6;     // VG fall rate without the boost, fast mode (chosen), V/s
  real SR_FALL_ECO    = 5e6;      // VG fall rate without the boost, economy mode (chosen), V/s
  real DVDT_BOOST     = 2e6;      // VOUT fall rate the slope detector needs (chosen), V/s

  // DC, disabled supply current and start-up, from the regulator's figures at tt
  real VOS            = 0.0;      // VOUT - VREF at no load, V
  real RREG           = 0.0115;   // DC load regulation, V/A
  real F_TRIM         = 100e3;    // loop 4 trim bandwidth (chosen), Hz
  real IOFF           = 0.5e-6;   // supply current while disabled, A
  real T_BIAS         = 0.3e-6;   // bias start-up before the soft start, s
  real T_SOFT         = 3.5e-6;   // soft-start ramp of the set point, s
  real VDDAO_GOOD     = 0.9;      // VDD_AO level that releases the disable, V

  // Time steps
  real DT_MIN         = 5e-12;    // shortest time step, s
  real DT_MAX         = 0.5e-9;   // longest time step, s
  real DT_EVENT       = 20e-12;   // longest time step while the boost or the soft start runs, s
  real DV_STEP        = 0.5e-3;   // VOUT change per time step, V

  // Observable state
  real iq;          // quiescent current of the present mode, A
  real ivin;        // current drawn from VIN, load included, A
  real vg;          // pass gate, V
  real ipass;       // pass device current, A
  real vset;        // loop 1 set point, V
  real vtrim;       // loop 4 trim of the set point, V
  real vtarget;     // DC output level, V
  logic boost;      // pull-down boost on VG
  logic active;     // regulator enabled and VDD_AO good
  int vddao_faults = 0;

  real vsg, error_prev, vout_prev, dt, t_enable, ramp, armed_until;
  real seen_time[$], seen_error[$], seen_rate[$];
  localparam real PI = 3.14159265358979;
  real vout_low, vout_high;
  logic vddao_low, vddao_low_prev, tied, tied_prev;

  initial begin
    void'($value$plusargs("COUT=%f", COUT));
    void'($value$plusargs("FC_FAST=%f", FC_FAST));
    void'($value$plusargs("ZERO_RATIO=%f", ZERO_RATIO));
    void'($value$plusargs("VT_PASS=%f", VT_PASS));
    void'($value$plusargs("K_PASS=%f", K_PASS));
    void'($value$plusargs("SLOPE_PASS=%f", SLOPE_PASS));
    void'($value$plusargs("I_FVF=%f", I_FVF));
    void'($value$plusargs("SR_BOOST_FAST=%f", SR_BOOST_FAST));
    void'($value$plusargs("G_BOOST_FAST=%f", G_BOOST_FAST));
    void'($value$plusargs("V_BOOST=%f", V_BOOST));
    void'($value$plusargs("T_BOOST=%f", T_BOOST));
    void'($value$plusargs("FC_ECO=%f", FC_ECO));
    void'($value$plusargs("ZERO_RATIO_ECO=%f", ZERO_RATIO_ECO));
    void'($value$plusargs("I_FVF_ECO=%f", I_FVF_ECO));
    void'($value$plusargs("SR_BOOST_ECO=%f", SR_BOOST_ECO));
    void'($value$plusargs("G_BOOST_ECO=%f", G_BOOST_ECO));
    void'($value$plusargs("SR_RISE_ECO=%f", SR_RISE_ECO));
    void'($value$plusargs("I_FC=%f", I_FC));
    void'($value$plusargs("SR_RISE_FAST=%f", SR_RISE_FAST));
    void'($value$plusargs("SR_FALL_FAST=%f", SR_FALL_FAST));
    void'($value$plusargs("SR_FALL_ECO=%f", SR_FALL_ECO));
    void'($value$plusargs("DVDT_BOOST=%f", DVDT_BOOST));
    void'($value$plusargs("VOS=%f", VOS));
    void'($value$plusargs("RREG=%f", RREG));
    void'($value$plusargs("F_TRIM=%f", F_TRIM));
    void'($value$plusargs("IQ_FAST=%f", IQ_FAST));
    void'($value$plusargs("IQ_ECO=%f", IQ_ECO));
    void'($value$plusargs("IOFF=%f", IOFF));
    void'($value$plusargs("T_BIAS=%f", T_BIAS));
    void'($value$plusargs("T_SOFT=%f", T_SOFT));
    void'($value$plusargs("VDDAO_GOOD=%f", VDDAO_GOOD));
    void'($value$plusargs("DT_MIN=%f", DT_MIN));
    void'($value$plusargs("DT_MAX=%f", DT_MAX));
    void'($value$plusargs("DT_EVENT=%f", DT_EVENT));
    void'($value$plusargs("DV_STEP=%f", DV_STEP));
  end

  // Pass device: square law on a smoothed overdrive, triode below it
  function automatic real pass_current(input real v_sg, input real v_sd);
    real overdrive;
    overdrive = SLOPE_PASS * ln_1p_exp((v_sg - VT_PASS) / SLOPE_PASS);
    if (v_sd >= overdrive)
      return K_PASS * overdrive * overdrive;
    return K_PASS * (2.0 * overdrive * v_sd - v_sd * v_sd);
  endfunction

  // Transconductance and VSG in saturation, for the loop gain
  function automatic real pass_gm(input real v_sg);
    real u;
    u = (v_sg - VT_PASS) / SLOPE_PASS;
    return 2.0 * K_PASS * SLOPE_PASS * ln_1p_exp(u) / (1.0 + $exp(-u));
  endfunction

  function automatic real pass_vsg(input real i);
    real x;
    x = $sqrt((i > 1e-12 ? i : 1e-12) / K_PASS) / SLOPE_PASS;
    return VT_PASS + SLOPE_PASS * (x > 30.0 ? x : $ln($exp(x) - 1.0));
  endfunction

  function automatic real ln_1p_exp(input real x);
    return x > 30.0 ? x : $ln(1.0 + $exp(x));
  endfunction

  function automatic real clip(input real x, input real lo, input real hi);
    return x < lo ? lo : (x > hi ? hi : x);
  endfunction

  initial begin
    VOUT = 0.0;
    vsg = 0.0;
    vg = 0.0;
    ipass = 0.0;
    armed_until = -1.0;
    error_prev = 0.0;
    vout_prev = 0.0;
    vtrim = 0.0;
    vset = 0.0;
    boost = 1'b0;
    active = 1'b0;
    t_enable = 0.0;
    dt = DT_MIN;
    vddao_low_prev = 1'b0;
    tied_prev = 1'b0;
    tied = 1'b0;
    vout_low = 0.0;
    vout_high = 0.0;
    forever begin
      #(dt * 1e9);
      step();
    end
  end

  task automatic step();
    real fc, gain, wz, i_fvf, sr_fall, sr_rise, g_boost, error, fall_rate, dvsg, dvout, rate, t_now;
    bit was_active;

    // Check VDD_AO first, once nets driven from VOUT have followed the last step
    check_vddao();

    t_now = $realtime * 1e-9;
    was_active = active;
    active = en_a && VDD_AO >= VDDAO_GOOD && VIN - VSS > 0.5;
    if (active && !was_active)
      t_enable = t_now;

    fc      = mode_a ? FC_FAST : FC_ECO;
    sr_fall = mode_a ? SR_FALL_FAST : SR_FALL_ECO;
    sr_rise = mode_a ? SR_RISE_FAST : SR_RISE_ECO;
    g_boost = mode_a ? G_BOOST_FAST : G_BOOST_ECO;
    wz      = 2.0 * PI * fc / (mode_a ? ZERO_RATIO : ZERO_RATIO_ECO);
    i_fvf   = mode_a ? I_FVF : I_FVF_ECO;

    // Gain from VOUT to VSG that puts loop 1's crossover at fc with 1 mA of load
    gain = 2.0 * PI * fc * COUT / pass_gm(pass_vsg(I_FC + i_fvf));

    // DC target and soft start
    vtarget = VREF + VOS - RREG * ILOAD;
    if (active) begin
      ramp = clip((t_now - t_enable - T_BIAS) / T_SOFT, 0.0, 1.0);
      vset = ramp * (vtarget + vtrim);
    end else begin
      ramp = 0.0;
      vset = 0.0;
    end

    if (active) begin
      // Loop 4 trims the set point towards the DC target
      if (ramp >= 1.0)
        vtrim = vtrim + 2.0 * PI * F_TRIM * (vtarget - VOUT) * dt;

      // Loop 1, proportional and integral on VSG
      error = vset - VOUT;
      dvsg = gain * (error - error_prev) + gain * wz * error * dt;
      error_prev = error;

      // Record the dip and the fall rate for the slope detector
      fall_rate = -(VOUT - vout_prev) / dt;
      seen_time.push_back(t_now);
      seen_error.push_back(error);
      seen_rate.push_back(fall_rate);
      while (seen_time.size() > 1 && seen_time[0] < t_now - T_BOOST) begin
        void'(seen_time.pop_front());
        void'(seen_error.pop_front());
        void'(seen_rate.pop_front());
      end
      if (error > V_BOOST && fall_rate > DVDT_BOOST)
        armed_until = t_now + T_BOOST;

      // The detector drives the boost from VOUT as it was T_BOOST ago, so VG keeps falling after VOUT stops.
      boost = t_now - t_enable >= T_BOOST && seen_error[0] > V_BOOST && seen_rate[0] > DVDT_BOOST;
      if (boost) begin
        sr_fall = (mode_a ? SR_BOOST_FAST : SR_BOOST_ECO) + g_boost * seen_rate[0];
        sr_fall = sr_fall > 0.0 ? sr_fall : 0.0;
        dvsg = dvsg > sr_fall * dt ? dvsg : sr_fall * dt;
      end

      dvsg = clip(dvsg, -sr_rise * dt, sr_fall * dt);
      vsg = clip(vsg + dvsg, 0.0, VIN - VSS);
      iq = mode_a ? IQ_FAST : IQ_ECO;
    end else begin
      // Disabled: VG held at VIN
      vsg = 0.0;
      vtrim = 0.0;
      error_prev = 0.0;
      armed_until = -1.0;
      seen_time.delete();
      seen_error.delete();
      seen_rate.delete();
      boost = 1'b0;
      iq = IOFF;
    end

    ipass = active ? pass_current(vsg, VIN - VOUT > 0.0 ? VIN - VOUT : 0.0) : 0.0;
    vg = VIN - vsg;

    // Output node
    vout_prev = VOUT;
    dvout = (ipass - ILOAD - (active ? i_fvf : 0.0)) * dt / COUT;
    VOUT = clip(VOUT + dvout, VSS, VIN);
    ivin = ipass - (active ? i_fvf : 0.0) + iq;

    // Step size from the output's rate of change
    rate = (VOUT - vout_prev) / dt;
    if (rate < 0.0)
      rate = -rate;
    dt = rate > 0.0 ? DV_STEP / rate : DT_MAX;
    dt = clip(dt, DT_MIN, DT_MAX);
    if (boost || t_now <= armed_until || (active && ramp > 0.0 && ramp < 1.0))
      dt = dt < DT_EVENT ? dt : DT_EVENT;
  endtask

  // Flag VDD_AO absent or tied to VOUT while EN is high
  task automatic check_vddao();
    vddao_low = EN && VDD_AO < 0.8;
    if (vddao_low && !vddao_low_prev) begin
      vddao_faults++;
      $error("sigrail_rnm: VDD_AO is %0.3f V while EN is high; VDD_AO must come from a separate supply", VDD_AO);
    end
    vddao_low_prev = vddao_low;

    // A supply tied to VOUT stays on it while VOUT swings by more than 30 mV.
    if (!EN || VDD_AO - VOUT > 1e-3 || VOUT - VDD_AO > 1e-3) begin
      tied = 1'b0;
      vout_low = VOUT;
      vout_high = VOUT;
    end else begin
      vout_low = VOUT < vout_low ? VOUT : vout_low;
      vout_high = VOUT > vout_high ? VOUT : vout_high;
      if (vout_high - vout_low > 30e-3)
        tied = 1'b1;
    end
    if (tied && !tied_prev) begin
      vddao_faults++;
      $error("sigrail_rnm: VDD_AO follows VOUT; it must come from a separate supply, never from VOUT");
    end
    tied_prev = tied;
  endtask

endmodule
