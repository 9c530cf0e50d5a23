// Stand-in for model/tb_bigstep.sv in the tests of scripts/model.py: each edge slews at I/CL to within D_V of its level, then settles with time constant TAU
module tb_bigstep;
  parameter real ADC_DB = 96.0;
  parameter real F3DB_HZ = 14.0;
  parameter real FO_HZ = 2.4e6;
  parameter real Q = 0.7;
  parameter real FZ1_HZ = 5.0e6;
  parameter real FP3_HZ = 12.0e6;
  parameter real CL = 12.0e-9;
  parameter real CL_FIT = 12.0e-9;
  parameter real FO_EXP = 0.5;
  parameter real I_SOURCE_MA = 2.4;
  parameter real I_SINK_MA = 4.8;
  parameter real SOURCE_REST_MA = 0.0;
  parameter real SOURCE_OVERDRIVE_MV = 100.0;
  parameter real WIND_VUS = 0.0;
  parameter real V_LOW = 0.7;
  parameter real V_HIGH = 1.1;
  parameter real T_RISE = 2.005e-6;
  parameter real T_FALL = 17.005e-6;
  parameter real T_STOP = 32.0e-6;
  parameter real D_V = 0.02;
  parameter real TAU = 0.25e-6;
  parameter real EDGE = 10.0e-9;
  parameter real DT = 10.0e-9;

  real t, vin, vout;
  integer file, k;

  // out after an edge at t0 from level a to level b, slewing at rate (V/s)
  function real edge_out(input real a, input real b, input real rate, input real t0, input real at);
    real slew_time, sign;
    begin
      sign = (b > a) ? 1.0 : -1.0;
      slew_time = (sign * (b - a) - D_V) / rate;
      if (at <= t0) edge_out = a;
      else if (at < t0 + slew_time) edge_out = a + sign * rate * (at - t0);
      else edge_out = b - sign * D_V * $exp(-(at - t0 - slew_time) / TAU);
    end
  endfunction

  initial begin
    file = $fopen("bigstep_model.dat", "w");
    $fdisplay(file, " time v(inp) v(out)");
    for (k = 0; k * DT <= T_STOP * (1.0 + 1e-12); k = k + 1) begin
      t = k * DT;
      if (t < T_RISE - EDGE / 2) vin = V_LOW;
      else if (t < T_RISE + EDGE / 2) vin = V_LOW + (V_HIGH - V_LOW) * ((t - T_RISE) / EDGE + 0.5);
      else if (t < T_FALL - EDGE / 2) vin = V_HIGH;
      else if (t < T_FALL + EDGE / 2) vin = V_HIGH - (V_HIGH - V_LOW) * ((t - T_FALL) / EDGE + 0.5);
      else vin = V_LOW;
      if (t < T_FALL) vout = edge_out(V_LOW, V_HIGH, 1.0e-3 * I_SOURCE_MA / CL, T_RISE, t);
      else vout = edge_out(edge_out(V_LOW, V_HIGH, 1.0e-3 * I_SOURCE_MA / CL, T_RISE, T_FALL), V_LOW,
                           1.0e-3 * I_SINK_MA / CL, T_FALL, t);
      $fdisplay(file, " %.10e %.10e %.10e", t, vin, vout);
    end
    $fclose(file);
    $finish;
  end
endmodule
