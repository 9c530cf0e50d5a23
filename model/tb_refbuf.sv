`timescale 1ns / 1fs

// Self-checking testbench for refbuf_model
module tb_refbuf;

    localparam real TSTEP = 1.0e-9;

    // Hand values. Every expected figure is worked out from these, never from the parameters
    // below, so that overriding a parameter with -P plants a wrong model.
    localparam real REF_POLE_ADC_DB  = 80.0;
    localparam real REF_POLE_F3DB_HZ = 100.0;
    localparam real REF_POLE_FP3_HZ  = 1.5e6;
    localparam real REF_PAIR_ADC_DB  = 0.0;
    localparam real REF_PAIR_FO_HZ   = 2.0e6;
    localparam real REF_PAIR_Q       = 2.0;
    localparam real REF_PAIR_FZ1_HZ  = 10.0e6;
    localparam real REF_LOAD_FO_EXP  = 0.5;
    localparam real REF_MAIN_ADC_DB  = 95.0;
    localparam real REF_VOS0_MV      = 1.5;
    localparam real REF_LSB_MV       = 0.4;
    localparam real REF_VOUT_MIN     = 0.1;
    localparam real REF_VOUT_MAX     = 1.7;
    localparam real REF_IDD_UA       = 150.0;
    localparam real REF_SLEW_CL            = 12.0e-9;
    localparam real REF_SLEW_SOURCE_MA     = 3.0;
    localparam real REF_SLEW_SINK_MA       = 1.0;
    localparam real REF_BOOST_BASE_MA      = 0.1;
    localparam real REF_BOOST_THRESHOLD_MV = 50.0;
    localparam real REF_BOOST_SOURCE_MA    = 1.0;
    localparam real REF_BOOST_SINK_MA      = 2.0;
    localparam real REF_LAW_REST_MA        = 0.06;
    localparam real REF_LAW_OVERDRIVE_MV   = 100.0;
    localparam real REF_LAW_WIND_VUS       = 0.4;
    localparam real REF_LAW_FULL_MA        = 3.0;
    localparam real REF_LAW_SINK_MA        = 4.0;
    localparam real REF_FAST_REST_MA       = 2.0;
    localparam real REF_FAST_OVERDRIVE_MV  = 20.0;

    // What the models are given
    parameter real POLE_ADC_DB  = REF_POLE_ADC_DB;
    parameter real POLE_F3DB_HZ = REF_POLE_F3DB_HZ;
    parameter real POLE_FP3_HZ  = REF_POLE_FP3_HZ;
    parameter real PAIR_ADC_DB  = REF_PAIR_ADC_DB;
    parameter real PAIR_FO_HZ   = REF_PAIR_FO_HZ;
    parameter real PAIR_Q       = REF_PAIR_Q;
    parameter real PAIR_FZ1_HZ  = REF_PAIR_FZ1_HZ;
    parameter real LOAD_FO_EXP  = REF_LOAD_FO_EXP;
    parameter real MAIN_ADC_DB  = REF_MAIN_ADC_DB;
    parameter real VOS0_MV      = REF_VOS0_MV;
    parameter real LSB_MV       = REF_LSB_MV;
    parameter real VOUT_MIN     = REF_VOUT_MIN;
    parameter real VOUT_MAX     = REF_VOUT_MAX;
    parameter real IDD_UA       = REF_IDD_UA;
    parameter real SLEW_SOURCE_MA     = REF_SLEW_SOURCE_MA;
    parameter real SLEW_SINK_MA       = REF_SLEW_SINK_MA;
    parameter real BOOST_BASE_MA      = REF_BOOST_BASE_MA;
    parameter real BOOST_THRESHOLD_MV = REF_BOOST_THRESHOLD_MV;
    parameter real BOOST_SOURCE_MA    = REF_BOOST_SOURCE_MA;
    parameter real BOOST_SINK_MA      = REF_BOOST_SINK_MA;
    parameter real LAW_REST_MA        = REF_LAW_REST_MA;
    parameter real LAW_OVERDRIVE_MV   = REF_LAW_OVERDRIVE_MV;
    parameter real LAW_WIND_VUS       = REF_LAW_WIND_VUS;
    parameter real LAW_FULL_MA        = REF_LAW_FULL_MA;
    parameter real LAW_SINK_MA        = REF_LAW_SINK_MA;
    parameter real FAST_REST_MA       = REF_FAST_REST_MA;
    parameter real FAST_OVERDRIVE_MV  = REF_FAST_OVERDRIVE_MV;

    // Tolerances, relative. The loop closes one model step late, which raises the overshoot
    // by 1.5 to 2.5 % of itself; a factor of 2 on any hand value moves a figure far more.
    localparam real OVERSHOOT_TOL     = 0.05;
    localparam real SETTLE_TOL        = 0.02;
    localparam real SETTLE_BAND       = 1.0e-3;
    localparam real OFFSET_TOL_UV     = 1.0;
    localparam real STEP_V            = 0.01;
    localparam real LEVEL_V           = 0.9;
    localparam real RANGE_LOW_V       = 0.7;
    localparam real RANGE_HIGH_V      = 1.1;
    localparam real LAW_LOW_V         = 0.2;
    localparam real LAW_HIGH_V        = 1.2;
    localparam real SLEW_TOL          = 0.002;
    localparam real HALF_BOOST_TOL    = 0.005;
    localparam real LAW_TOL           = 0.01;
    localparam int  LAW_CHECK_STEPS   = 500;
    localparam int  LAW_CHECKS        = 4;

    // Leaving a slew, the dominant section runs ahead of out by the rate times the chain's
    // lag, which overshoots these steps by 1 to 3 %. Left free, it would wind up and overshoot
    // the 0.4 V step by half of it.
    localparam real WINDUP_SHARE      = 0.05;

    localparam int POLE = 0, PAIR = 1, LOAD = 2, CASES = 3;
    localparam int WINDOW_STEPS = 5000;
    localparam int SETTLE_STEPS = 5000;

    real pi;
    integer passed = 0, failed = 0;

    // ---- Stimulus and models ------------------------------------------------------------

    real  step_in, main_in, vdd_step, vdd_main, slew_in, boost_in, law_in, fast_in;
    real  out_pole, out_pair, out_load, out_main, out_slew, out_boost, out_law, out_fast;
    real  idd_pole, idd_pair, idd_load, idd_main, idd_slew, idd_boost, idd_law, idd_fast;
    logic rst_step_n, rst_main_n;
    logic trim_sign;
    logic [4:0] trim;

    refbuf_model #(
        .TSTEP(TSTEP), .ADC_DB(POLE_ADC_DB), .F3DB_HZ(POLE_F3DB_HZ), .FO_HZ(0.0), .FZ1_HZ(0.0),
        .FP3_HZ(POLE_FP3_HZ), .VOS0_MV(0.0)
    ) model_pole (
        .inp(step_in), .inn(out_pole), .vdd(vdd_step), .trim_sign(1'b0), .trim(5'd0),
        .rst_n(rst_step_n), .out(out_pole), .idd_ua(idd_pole)
    );

    refbuf_model #(
        .TSTEP(TSTEP), .ADC_DB(PAIR_ADC_DB), .F3DB_HZ(0.0), .FO_HZ(PAIR_FO_HZ), .Q(PAIR_Q),
        .FZ1_HZ(PAIR_FZ1_HZ), .FP3_HZ(0.0), .VOS0_MV(0.0)
    ) model_pair (
        .inp(step_in), .inn(out_pair), .vdd(vdd_step), .trim_sign(1'b0), .trim(5'd0),
        .rst_n(rst_step_n), .out(out_pair), .idd_ua(idd_pair)
    );

    // The pair again, fitted at four times its load with half its w_o and twice its Q:
    // moved to CL it must be the same H(s).
    refbuf_model #(
        .TSTEP(TSTEP), .ADC_DB(PAIR_ADC_DB), .F3DB_HZ(0.0), .FO_HZ(PAIR_FO_HZ / 2.0),
        .Q(2.0 * PAIR_Q), .FZ1_HZ(PAIR_FZ1_HZ), .FP3_HZ(0.0), .CL(3.0e-9), .CL_FIT(12.0e-9),
        .FO_EXP(LOAD_FO_EXP), .VOS0_MV(0.0)
    ) model_load (
        .inp(step_in), .inn(out_load), .vdd(vdd_step), .trim_sign(1'b0), .trim(5'd0),
        .rst_n(rst_step_n), .out(out_load), .idd_ua(idd_load)
    );

    refbuf_model #(
        .TSTEP(TSTEP), .ADC_DB(MAIN_ADC_DB), .VOS0_MV(VOS0_MV), .LSB_MV(LSB_MV),
        .VOUT_MIN(VOUT_MIN), .VOUT_MAX(VOUT_MAX), .IDD_UA(IDD_UA)
    ) model_main (
        .inp(main_in), .inn(out_main), .vdd(vdd_main), .trim_sign(trim_sign), .trim(trim),
        .rst_n(rst_main_n), .out(out_main), .idd_ua(idd_main)
    );

    // The default H(s) with the output stage limited, and a slow stage with the boost on top
    refbuf_model #(
        .TSTEP(TSTEP), .CL(REF_SLEW_CL), .CL_FIT(REF_SLEW_CL), .VOS0_MV(0.0),
        .I_SOURCE_MA(SLEW_SOURCE_MA), .I_SINK_MA(SLEW_SINK_MA)
    ) model_slew (
        .inp(slew_in), .inn(out_slew), .vdd(vdd_step), .trim_sign(1'b0), .trim(5'd0),
        .rst_n(rst_step_n), .out(out_slew), .idd_ua(idd_slew)
    );

    refbuf_model #(
        .TSTEP(TSTEP), .CL(REF_SLEW_CL), .CL_FIT(REF_SLEW_CL), .VOS0_MV(0.0),
        .I_SOURCE_MA(BOOST_BASE_MA), .I_SINK_MA(BOOST_BASE_MA),
        .BOOST_THRESHOLD_MV(BOOST_THRESHOLD_MV), .BOOST_SOURCE_MA(BOOST_SOURCE_MA),
        .BOOST_SINK_MA(BOOST_SINK_MA)
    ) model_boost (
        .inp(boost_in), .inn(out_boost), .vdd(vdd_step), .trim_sign(1'b0), .trim(5'd0),
        .rst_n(rst_step_n), .out(out_boost), .idd_ua(idd_boost)
    );

    // The default H(s) with Mf's square law on the source side
    refbuf_model #(
        .TSTEP(TSTEP), .CL(REF_SLEW_CL), .CL_FIT(REF_SLEW_CL), .VOS0_MV(0.0),
        .I_SOURCE_MA(LAW_FULL_MA), .I_SINK_MA(LAW_SINK_MA), .SOURCE_REST_MA(LAW_REST_MA),
        .SOURCE_OVERDRIVE_MV(LAW_OVERDRIVE_MV), .WIND_VUS(LAW_WIND_VUS)
    ) model_law (
        .inp(law_in), .inn(out_law), .vdd(vdd_step), .trim_sign(1'b0), .trim(5'd0),
        .rst_n(rst_step_n), .out(out_law), .idd_ua(idd_law)
    );

    // Mf near its full current at rest. Its full excursion (4.5 mV) is less than the chain
    // lags at the full rate, so out must still reach I_SOURCE / CL and go no faster.
    refbuf_model #(
        .TSTEP(TSTEP), .CL(REF_SLEW_CL), .CL_FIT(REF_SLEW_CL), .VOS0_MV(0.0),
        .I_SOURCE_MA(LAW_FULL_MA), .I_SINK_MA(LAW_SINK_MA), .SOURCE_REST_MA(FAST_REST_MA),
        .SOURCE_OVERDRIVE_MV(FAST_OVERDRIVE_MV), .WIND_VUS(LAW_WIND_VUS)
    ) model_fast (
        .inp(fast_in), .inn(out_fast), .vdd(vdd_step), .trim_sign(1'b0), .trim(5'd0),
        .rst_n(rst_step_n), .out(out_fast), .idd_ua(idd_fast)
    );

    // ---- Checks and printing --------------------------------------------------------------

    task automatic check(input string name, input bit ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %s: %s", name, detail);
        end else begin
            failed++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    function automatic real abs_real(input real v);
        return (v < 0.0) ? -v : v;
    endfunction

    // Stimulus changes a quarter step before the models sample, so every wait is whole steps.
    task automatic wait_steps(input integer n);
        #(n * TSTEP * 1s);
    endtask

    // ---- Expected closed-loop responses ---------------------------------------------------

    // Unity feedback around L(s) = A (1 + b s) / (1 + d1 s + d2 s^2) gives
    // K (1 + b s) / (1 + 2 zeta s/wn + s^2/wn^2) with K = A/(1+A), wn^2 = (1+A)/d2 and
    // 2 zeta/wn = (d1 + A b)/(1+A).
    string case_name[CASES];
    real ref_gain[CASES], ref_wn[CASES], ref_zeta[CASES], ref_b[CASES];
    real ref_overshoot[CASES], ref_settle[CASES];

    task automatic closed_loop(input int c, input real a, input real b, input real d1,
                               input real d2);
        ref_gain[c] = a / (1.0 + a);
        ref_wn[c] = $sqrt((1.0 + a) / d2);
        ref_zeta[c] = 0.5 * ref_wn[c] * (d1 + a * b) / (1.0 + a);
        ref_b[c] = b;
    endtask

    // Step response normalised to 1, underdamped
    function automatic real step_response(input int c, input real t);
        real sigma, wd, decay;
        sigma = ref_zeta[c] * ref_wn[c];
        wd = ref_wn[c] * $sqrt(1.0 - ref_zeta[c] ** 2);
        decay = $exp(-sigma * t);
        return 1.0 - decay * ($cos(wd * t) + sigma / wd * $sin(wd * t))
               + ref_b[c] * ref_wn[c] ** 2 / wd * decay * $sin(wd * t);
    endfunction

    // The bilinear transform integrates by trapezoids, so the k-th sample after a step sits
    // half a step past the edge: the expected response is read on the same grid.
    task automatic expected_figures(input int c);
        real y, peak;
        integer k, last_outside;
        peak = 0.0;
        last_outside = -1;
        for (k = 0; k < WINDOW_STEPS; k++) begin
            y = step_response(c, (k + 0.5) * TSTEP);
            if (y - 1.0 > peak) peak = y - 1.0;
            if (abs_real(y - 1.0) > SETTLE_BAND) last_outside = k;
        end
        ref_overshoot[c] = 100.0 * peak;
        ref_settle[c] = (last_outside + 1) * TSTEP;
    endtask

    task automatic expected_all();
        real a, w3, wp3, wo, wz1;
        a = 10.0 ** (REF_POLE_ADC_DB / 20.0);
        w3 = 2.0 * pi * REF_POLE_F3DB_HZ;
        wp3 = 2.0 * pi * REF_POLE_FP3_HZ;
        closed_loop(POLE, a, 0.0, 1.0 / w3 + 1.0 / wp3, 1.0 / (w3 * wp3));

        a = 10.0 ** (REF_PAIR_ADC_DB / 20.0);
        wo = 2.0 * pi * REF_PAIR_FO_HZ;
        wz1 = 2.0 * pi * REF_PAIR_FZ1_HZ;
        closed_loop(PAIR, a, 1.0 / wz1, 1.0 / (wo * REF_PAIR_Q), 1.0 / (wo * wo));
        closed_loop(LOAD, a, 1.0 / wz1, 1.0 / (wo * REF_PAIR_Q), 1.0 / (wo * wo));

        for (int c = 0; c < CASES; c++) begin
            expected_figures(c);
            $display("expected %s: gain %.6f, fn %.4f MHz, zeta %.4f, overshoot %.3f %%, ts %.1f ns",
                     case_name[c], ref_gain[c], ref_wn[c] / (2.0e6 * pi), ref_zeta[c],
                     ref_overshoot[c], ref_settle[c] * 1.0e9);
        end
    endtask

    // ---- Measured step responses ----------------------------------------------------------

    function automatic real case_out(input int c);
        case (c)
            POLE: return out_pole;
            PAIR: return out_pair;
            default: return out_load;
        endcase
    endfunction

    task automatic measure_step(input string edge_name, input real level_to);
        real level_from, start[CASES], final_value[CASES], swing[CASES], peak[CASES];
        real overshoot, settle, v, sample[CASES];
        integer last_outside[CASES];

        level_from = step_in;
        for (int c = 0; c < CASES; c++) begin
            start[c] = case_out(c);
            final_value[c] = ref_gain[c] * level_to;
            swing[c] = final_value[c] - ref_gain[c] * level_from;
            peak[c] = 0.0;
            last_outside[c] = -1;
        end

        // sampled in line, because a function call costs Icarus more than the models' step
        step_in = level_to;
        for (integer k = 0; k < WINDOW_STEPS; k++) begin
            #(TSTEP * 1s);
            sample[POLE] = out_pole;
            sample[PAIR] = out_pair;
            sample[LOAD] = out_load;
            for (int c = 0; c < CASES; c++) begin
                v = (sample[c] - final_value[c]) / swing[c];
                if (v != v || v > peak[c]) peak[c] = v;
                if (v != v || v > SETTLE_BAND || v < -SETTLE_BAND) last_outside[c] = k;
            end
        end

        for (int c = 0; c < CASES; c++) begin
            overshoot = 100.0 * peak[c];
            settle = (last_outside[c] + 1) * TSTEP;
            check({case_name[c], "_", edge_name, "_start"},
                  abs_real(start[c] - ref_gain[c] * level_from) < 1.0e-6 * abs_real(swing[c]),
                  $sformatf("out %.9f V before the edge, expected %.9f V", start[c],
                            ref_gain[c] * level_from));
            check({case_name[c], "_", edge_name, "_overshoot"},
                  abs_real(overshoot - ref_overshoot[c]) <= OVERSHOOT_TOL * ref_overshoot[c],
                  $sformatf("%.3f %%, expected %.3f %% +- %.0f %%", overshoot, ref_overshoot[c],
                            100.0 * OVERSHOOT_TOL));
            check({case_name[c], "_", edge_name, "_settle"},
                  abs_real(settle - ref_settle[c]) <= SETTLE_TOL * ref_settle[c],
                  $sformatf("%.1f ns to %.1f %%, expected %.1f ns +- %.0f %%", settle * 1.0e9,
                            100.0 * SETTLE_BAND, ref_settle[c] * 1.0e9, 100.0 * SETTLE_TOL));
        end
    endtask

    // ---- The main model: offset, reset, clamp ---------------------------------------------

    function automatic real main_expected(input real level, input integer code);
        real a, vos;
        a = 10.0 ** (REF_MAIN_ADC_DB / 20.0);
        vos = 1.0e-3 * (REF_VOS0_MV + code * REF_LSB_MV);
        return a / (1.0 + a) * (level + vos);
    endfunction

    task automatic set_code(input integer code);
        trim_sign = code < 0;
        trim = (code < 0) ? -code : code;
    endtask

    task automatic check_offset(input integer code);
        real offset_mv, expected_mv;
        set_code(code);
        wait_steps(SETTLE_STEPS);
        offset_mv = 1.0e3 * (out_main - main_in);
        expected_mv = 1.0e3 * (main_expected(main_in, code) - main_in);
        check($sformatf("offset_code_%0d", code),
              abs_real(offset_mv - expected_mv) <= 1.0e-3 * OFFSET_TOL_UV,
              $sformatf("%.4f mV, expected %.4f mV (VOS0 %.2f mV + %0d x %.2f mV, less inp/A_dc)",
                        offset_mv, expected_mv, REF_VOS0_MV, code, REF_LSB_MV));
    endtask

    task automatic check_level(input string name, input real expected, input real tolerance);
        check(name, abs_real(out_main - expected) <= tolerance,
              $sformatf("out %.9f V, expected %.9f V +- %.1e", out_main, expected, tolerance));
    endtask

    // ---- Large signal: slew and boost -----------------------------------------------------

    localparam int SLEW = 0, BOOST = 1, LAW = 2, FAST = 3;

    // I/CL in V/us
    function automatic real slew_rate(input real current_ma);
        return 1.0e-3 * current_ma / REF_SLEW_CL * 1.0e-6;
    endfunction

    function automatic real large_out(input int m);
        case (m)
            SLEW: return out_slew;
            BOOST: return out_boost;
            LAW: return out_law;
            default: return out_fast;
        endcase
    endfunction

    // One step of model m to level_to. Its mean rate between the shares lo and hi of the step
    // must be expected_rate. With boost_ma > 0, the rate at the step where the error first
    // falls to 1.5 thresholds must be that of the stage plus boost_ma times the boost's ramp
    // at that error, and base_ma is the stage's own current in the step's direction. Out must
    // not run past the level by more than WINDUP_SHARE of the step, or with wound set, it must.
    task automatic large_step(input string name, input int m, input real level_to,
                              input real lo, input real hi, input real expected_rate,
                              input real base_ma, input real boost_ma, input integer steps,
                              input bit wound = 0);
        real start, swing, direction, v, previous, share, share_before, t_lo, t_hi, peak;
        real threshold, e, ramp, half_rate, half_expected, rate, overshoot_mv;
        string bound;

        start = large_out(m);
        swing = level_to - start;
        direction = (swing > 0.0) ? 1.0 : -1.0;
        threshold = 1.0e-3 * REF_BOOST_THRESHOLD_MV;
        t_lo = -1.0;
        t_hi = -1.0;
        peak = 0.0;
        half_rate = 0.0;
        half_expected = -1.0;
        v = start;
        share = 0.0;

        case (m)
            SLEW: slew_in = level_to;
            BOOST: boost_in = level_to;
            LAW: law_in = level_to;
            default: fast_in = level_to;
        endcase
        for (integer k = 1; k <= steps; k++) begin
            previous = v;
            share_before = share;
            #(TSTEP * 1s);
            v = large_out(m);
            share = (v - start) / swing;
            if (t_lo < 0.0 && share >= lo)
                t_lo = (k - 1 + (lo - share_before) / (share - share_before)) * TSTEP;
            if (t_hi < 0.0 && share >= hi)
                t_hi = (k - 1 + (hi - share_before) / (share - share_before)) * TSTEP;
            if (share != share || share > peak) peak = share;

            // the model saw inn = previous on this step
            e = direction * (level_to - previous);
            if (boost_ma > 0.0 && half_expected < 0.0 && e <= 1.5 * threshold) begin
                ramp = (e - threshold) / threshold;
                ramp = (ramp < 0.0) ? 0.0 : (ramp > 1.0) ? 1.0 : ramp;
                half_rate = direction * (v - previous) / TSTEP * 1.0e-6;
                half_expected = slew_rate(base_ma + boost_ma * ramp);
            end
        end

        rate = (hi - lo) * abs_real(swing) / (t_hi - t_lo) * 1.0e-6;
        check({name, "_rate"}, t_lo > 0.0 && t_hi > t_lo
              && abs_real(rate - expected_rate) <= SLEW_TOL * expected_rate,
              $sformatf("%.5f V/us from %.0f to %.0f %% of the step, expected %.5f V/us",
                        rate, 100.0 * lo, 100.0 * hi, expected_rate));
        overshoot_mv = 1.0e3 * (peak - 1.0) * abs_real(swing);
        bound = wound ? "more than" : "at most";
        check({name, "_overshoot"}, peak == peak && (peak - 1.0 <= WINDUP_SHARE) != wound,
              $sformatf("%.3f mV past the level, %s %.3f mV", overshoot_mv, bound,
                        1.0e3 * WINDUP_SHARE * abs_real(swing)));
        if (boost_ma > 0.0)
            check({name, "_half_boost"}, half_expected > 0.0
                  && abs_real(half_rate - half_expected) <= HALF_BOOST_TOL * half_expected,
                  $sformatf("%.5f V/us at 1.5 thresholds, expected %.5f V/us", half_rate,
                            half_expected));
    endtask

    // Out's travel t after the start of a long rising edge of model_law, while stage 1 winds
    // the dominant section at W and Mf follows R (1 + w/V)^2, before w reaches its full
    // excursion: dw/dt = W - R (1 + w/V)^2 with w = 0 at the edge.
    function automatic real law_travel(input real t);
        real wind, rest, overdrive, a, u;
        wind = 1.0e6 * REF_LAW_WIND_VUS;
        rest = 1.0e-3 * REF_LAW_REST_MA / REF_SLEW_CL;
        overdrive = 1.0e-3 * REF_LAW_OVERDRIVE_MV;
        a = $sqrt(wind / rest);
        u = a * $tanh(a * rest * t / overdrive + $atanh(1.0 / a));
        return wind * t - overdrive * (u - 1.0);
    endfunction

    // model_law from RANGE_LOW_V to RANGE_HIGH_V, out's travel read against law_travel every
    // LAW_CHECK_STEPS up to LAW_CHECKS of them, then left to settle
    task automatic law_early();
        real start, travel, expected;
        start = out_law;
        law_in = RANGE_HIGH_V;
        for (int n = 1; n <= LAW_CHECKS; n++) begin
            wait_steps(LAW_CHECK_STEPS);
            travel = out_law - start;
            expected = law_travel(n * LAW_CHECK_STEPS * TSTEP);
            check($sformatf("law_early_%0d", n), abs_real(travel - expected) <= LAW_TOL * expected,
                  $sformatf("%.3f mV after %.1f us, expected %.3f mV +- %.0f %%", 1.0e3 * travel,
                            n * LAW_CHECK_STEPS * TSTEP * 1.0e6, 1.0e3 * expected,
                            100.0 * LAW_TOL));
        end
        wait_steps(SETTLE_STEPS);
    endtask

    // Every model step: no NaN anywhere, the main output inside its clamp and at rest in reset
    integer monitor_samples = 0, monitor_nan = 0, monitor_range = 0, monitor_reset = 0;
    real rest_main;

    initial begin
        #(0.5 * TSTEP * 1s);
        forever begin
            real hi;
            hi = (vdd_main < REF_VOUT_MAX) ? vdd_main : REF_VOUT_MAX;
            monitor_samples++;
            if (out_pole != out_pole || out_pair != out_pair || out_load != out_load
                || out_main != out_main || out_slew != out_slew || out_boost != out_boost
                || out_law != out_law || out_fast != out_fast)
                monitor_nan++;
            if (!(out_main >= REF_VOUT_MIN && out_main <= hi))
                monitor_range++;
            if (rst_main_n !== 1'b1 && out_main != rest_main)
                monitor_reset++;
            #(TSTEP * 1s);
        end
    end

    // ---- Sequence -------------------------------------------------------------------------

    initial begin
        real zero;
        pi = 4.0 * $atan(1.0);
        zero = 0.0;
        case_name[POLE] = "step_pole";
        case_name[PAIR] = "step_pair";
        case_name[LOAD] = "step_load";
        rest_main = REF_VOUT_MIN;
        step_in = LEVEL_V;
        main_in = LEVEL_V;
        slew_in = RANGE_LOW_V;
        boost_in = LEVEL_V;
        law_in = RANGE_LOW_V;
        fast_in = LAW_LOW_V;
        vdd_step = 1.8;
        vdd_main = 1.8;
        rst_step_n = 1'b0;
        rst_main_n = 1'b0;
        set_code(0);
        expected_all();
        #(0.75 * TSTEP * 1s);

        // Reset, then release
        wait_steps(1000);
        check("reset_rest", out_main == rest_main,
              $sformatf("out %.6f V in reset, expected %.6f V", out_main, rest_main));
        check("supply_current", idd_main == REF_IDD_UA,
              $sformatf("idd_ua %.3f, expected %.3f", idd_main, REF_IDD_UA));
        rst_step_n = 1'b1;
        rst_main_n = 1'b1;
        wait_steps(SETTLE_STEPS);
        check_level("reset_release", main_expected(LEVEL_V, 0), 1.0e-6);

        // Closed-loop steps, both edges
        measure_step("rise", LEVEL_V + STEP_V);
        measure_step("fall", LEVEL_V);

        // Offset against code
        check_offset(-31);
        check_offset(0);
        check_offset(31);
        set_code(0);

        // Clamp at both ends and at a low supply. Held for 20 us, a dominant pole left free
        // would wind up by tens of volts, so out must be back within 3 us.
        main_in = 1.9;
        wait_steps(18000);
        check_level("clamp_high", REF_VOUT_MAX, 1.0e-9);
        vdd_main = 1.62;
        wait_steps(2000);
        check_level("clamp_supply", 1.62, 1.0e-9);
        vdd_main = 1.8;
        main_in = LEVEL_V;
        wait_steps(3000);
        check_level("recover_high", main_expected(LEVEL_V, 0), 1.0e-5);
        main_in = -0.3;
        wait_steps(20000);
        check_level("clamp_low", REF_VOUT_MIN, 1.0e-9);
        main_in = LEVEL_V;
        wait_steps(3000);
        check_level("recover_low", main_expected(LEVEL_V, 0), 1.0e-5);

        // Reset in the middle of a run
        rst_main_n = 1'b0;
        wait_steps(1);
        check_level("reset_again", rest_main, 0.0);
        wait_steps(100);
        rst_main_n = 1'b1;
        wait_steps(SETTLE_STEPS);
        check_level("reset_again_release", main_expected(LEVEL_V, 0), 1.0e-6);

        // Unknown trim pins and a NaN on inp
        trim = 5'bx0x01;
        wait_steps(SETTLE_STEPS);
        check_level("trim_unknown", main_expected(LEVEL_V, 0), 1.0e-6);
        set_code(0);
        main_in = zero / zero;
        wait_steps(100);
        main_in = LEVEL_V;
        wait_steps(SETTLE_STEPS);
        check_level("input_nan", main_expected(LEVEL_V, 0), 1.0e-6);

        // Slew across the output range at exactly I/CL, without wind-up
        large_step("slew_rise", SLEW, RANGE_HIGH_V, 0.2, 0.8, slew_rate(REF_SLEW_SOURCE_MA), 0.0, 0.0,
                   6000);
        large_step("slew_fall", SLEW, RANGE_LOW_V, 0.2, 0.8, slew_rate(REF_SLEW_SINK_MA), 0.0, 0.0,
                   10000);

        // Boost: none under its threshold, full past twice it, half at 1.5 times
        large_step("boost_under_rise", BOOST, LEVEL_V + 0.04, 0.2, 0.8,
                   slew_rate(REF_BOOST_BASE_MA), 0.0, 0.0, 8000);
        large_step("boost_under_fall", BOOST, LEVEL_V, 0.2, 0.8,
                   slew_rate(REF_BOOST_BASE_MA), 0.0, 0.0, 8000);
        large_step("boost_over_rise", BOOST, LEVEL_V + 0.3, 0.1, 0.4,
                   slew_rate(REF_BOOST_BASE_MA + REF_BOOST_SOURCE_MA), REF_BOOST_BASE_MA,
                   REF_BOOST_SOURCE_MA, 12000);
        large_step("boost_over_fall", BOOST, LEVEL_V, 0.1, 0.4,
                   slew_rate(REF_BOOST_BASE_MA + REF_BOOST_SINK_MA), REF_BOOST_BASE_MA,
                   REF_BOOST_SINK_MA, 12000);

        // Mf's law: the early rising edge as worked out, the full current, the sink as before
        law_early();
        large_step("law_sink", LAW, LAW_LOW_V, 0.2, 0.8, slew_rate(REF_LAW_SINK_MA), 0.0, 0.0,
                   6000);
        large_step("law_full", LAW, LAW_HIGH_V, 0.4, 0.8, slew_rate(REF_LAW_FULL_MA), 0.0, 0.0,
                   16000, 1);
        large_step("law_fast", FAST, LAW_HIGH_V, 0.2, 0.8, slew_rate(REF_LAW_FULL_MA), 0.0, 0.0,
                   8000);

        check("monitor", monitor_nan == 0 && monitor_range == 0 && monitor_reset == 0
              && monitor_samples > 50000,
              $sformatf("%0d samples: %0d NaN, %0d outside the clamp, %0d off rest in reset",
                        monitor_samples, monitor_nan, monitor_range, monitor_reset));

        $display("RESULT %0d %0d", passed, failed);
        if (failed > 0) $fatal(0, "%0d checks failed", failed);
        $finish(0);
    end

endmodule
