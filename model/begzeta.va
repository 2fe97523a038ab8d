// Begzeta class-E stage: Pout, efficiency and turn-on voltage from the bank code and VDD.
//
// The stage is the RF-choke class E of N. O. Sokal and A. D. Sokal, "Class E, a new class of
// high-efficiency tuned single-ended switching power amplifiers", IEEE Journal of Solid-State
// Circuits, 1975, solved without the idealisations of F. H. Raab, "Idealized operation of the
// class E tuned power amplifier", IEEE Transactions on Circuits and Systems, 1977: the feed
// inductance is finite (its current is a state), the switch has an on-resistance and follows the
// gate, and the shunt capacitance and the excess reactance take the values of the code and the
// corner rather than their optimum. The steady state is found in the time domain, one LO period
// being integrated from the switch's turn-on instant, and the periodic solution is the fixed point
// of that one-period map (shooting, M. K. Kazimierczuk, "RF Power Amplifiers", Wiley, the class-E
// chapter, treats the finite-feed stage the same way: state equations over one period, closed by
// periodicity).

`include "constants.vams"
`include "disciplines.vams"

// 3 x 3 and 4 x 4 determinants, for Cramer's rule on the 4 x 4 shooting system
`define DET3(a, b, c, d, e, f, g, h, i) \
    ((a)*((e)*(i) - (f)*(h)) - (b)*((d)*(i) - (f)*(g)) + (c)*((d)*(h) - (e)*(g)))
`define DET4(a11, a12, a13, a14, a21, a22, a23, a24, a31, a32, a33, a34, a41, a42, a43, a44) \
    ((a11)*`DET3(a22, a23, a24, a32, a33, a34, a42, a43, a44) \
   - (a12)*`DET3(a21, a23, a24, a31, a33, a34, a41, a43, a44) \
   + (a13)*`DET3(a21, a22, a24, a31, a32, a34, a41, a42, a44) \
   - (a14)*`DET3(a21, a22, a23, a31, a32, a33, a41, a42, a43))

// state derivatives: feed current, drain voltage, series branch current, series capacitor voltage
//   L_feed di_feed/dt = VDD - r_feed i_feed - v_drain
//   C(v) dv_drain/dt  = i_feed + (VDD - v_drain)(g_feed + g_bank) - i_series - i_switch(v_gate, v_drain)
//                       + (C_gd + C_channel/2 while on) dv_gate/dt
//   L_load di_series/dt = v_drain - R i_series - v_series
//   C_load dv_series/dt = i_series
`define DERIVATIVES(time_point, s1, s2, s3, s4, d1, d2, d3, d4) \
    begin \
        gate_now = gate_voltage(time_point, period, vgate, trise, tfall, duty, vturnon); \
        gate_rate = gate_slope(time_point, period, vgate, trise, tfall, duty, vturnon); \
        d1 = (supply - rfeed*(s1) - (s2))/lfeed; \
        d2 = ((s1) + (supply - (s2))*gshunt - (s3) + (cgd + (gate_now > vth ? cchannel/2 : 0))*gate_rate \
              - switch_current(gate_now, s2, ron, vth, vgate, isat, alpha))/(drain_capacitance(s2, cdrain_zero, cdrain, \
              cdrain_high, vcdrain, vcdrain_high) + cbank_code); \
        d3 = ((s2) - rload*(s3) - (s4))/lload; \
        d4 = (s3)/cload; \
    end

module begzeta_model(b3, b2, b1, b0, vdd, pout, eff, deff, von);
    input b3, b2, b1, b0, vdd;
    output pout, eff, deff, von;
    electrical b3, b2, b1, b0, vdd, pout, eff, deff, von;

    // code pins
    parameter real vbit = 0.6 from (0:inf);

    // LO
    parameter real freq = 2.44e9 from (0:inf);

    // switch
    parameter real ron = 2.68 from (0:inf);
    parameter real vth = 0.65 from [0:inf);
    parameter real isat = 0.127 from (0:inf);
    parameter real alpha = 1.67 from [1:2];
    parameter real cgd = 284e-15 from [0:inf);
    parameter real cchannel = 1.74e-12 from [0:inf);
    parameter real cdrain = 604e-15 from (0:inf);
    parameter real cdrain_zero = 656e-15 from (0:inf);
    parameter real cdrain_high = 542e-15 from (0:inf);
    parameter real vcdrain = 0.8 from (0:inf);
    parameter real vcdrain_high = 2.4 from (0:inf);

    // shunt bank
    parameter real cbank = 634e-15 from [0:inf);
    parameter real cunit = 27.5e-15 from [0:inf);
    parameter real qbank = 557 from (0:inf);
    parameter real qunit = 26.8 from (0:inf);

    // feed
    parameter real lfeed = 5.54e-9 from (0:inf);
    parameter real rfeed = 1.89 from [0:inf);
    parameter real rfeed_parallel = 1911 from (0:inf);

    // load at the drain side of the series branch, at the LO frequency
    parameter real rload = 11.81 from (0:inf);
    parameter real xload = 21.29;
    parameter real lload = 2.96e-9 from (0:inf);
    parameter real load_efficiency = 0.718 from (0:1];

    // gate path
    parameter real vgate = 1.65 from (0:inf);
    parameter real trise = 75.4e-12 from (0:inf);
    parameter real tfall = 66.3e-12 from (0:inf);
    parameter real duty = 0.466 from (0:1);
    parameter real vturnon = 0.7 from (0:inf);
    parameter real pgate = 83.3e-3 from [0:inf);

    // solver
    parameter integer nstep = 512 from [64:inf);
    parameter integer max_iterations = 40 from [1:inf);
    parameter real tolerance = 1e-9 from (0:inf);

    // the gate as a trapezoid from 0 to vhigh, its 20-80 % edges stretched to 0-100 %; time is
    // counted from the turn-on instant, where the rising edge passes vturn
    analog function real gate_voltage;
        input t, period, vhigh, rise, fall, duty_share, vturn;
        real t, period, vhigh, rise, fall, duty_share, vturn;
        real rise_full, fall_full, start, fall_start, u;
        begin
            rise_full = rise/0.6;
            fall_full = fall/0.6;
            start = -rise_full*vturn/vhigh;
            fall_start = rise_full/2 + duty_share*period - fall_full/2;
            u = t - start;
            while (u >= period)
                u = u - period;
            while (u < 0)
                u = u + period;
            if (u < rise_full)
                gate_voltage = vhigh*u/rise_full;
            else if (u < fall_start)
                gate_voltage = vhigh;
            else if (u < fall_start + fall_full)
                gate_voltage = vhigh*(1 - (u - fall_start)/fall_full);
            else
                gate_voltage = 0;
        end
    endfunction

    // the slope of the same trapezoid
    analog function real gate_slope;
        input t, period, vhigh, rise, fall, duty_share, vturn;
        real t, period, vhigh, rise, fall, duty_share, vturn;
        real rise_full, fall_full, start, fall_start, u;
        begin
            rise_full = rise/0.6;
            fall_full = fall/0.6;
            start = -rise_full*vturn/vhigh;
            fall_start = rise_full/2 + duty_share*period - fall_full/2;
            u = t - start;
            while (u >= period)
                u = u - period;
            while (u < 0)
                u = u + period;
            if (u < rise_full)
                gate_slope = vhigh/rise_full;
            else if (u < fall_start)
                gate_slope = 0;
            else if (u < fall_start + fall_full)
                gate_slope = -vhigh/fall_full;
            else
                gate_slope = 0;
        end
    endfunction

    // channel current by the alpha-power law (T. Sakurai and A. R. Newton, "Alpha-power law
    // MOSFET model and its applications to CMOS inverter delay and other formulas", IEEE Journal
    // of Solid-State Circuits, 1990): the saturation current goes as the overdrive to the power
    // alpha, and the triode region is the law's parabola whose slope at zero is the conductance
    // g = (vg - vth)/(ron (vhigh - vth)), so ron holds at the gate's high level; a negative drain
    // swaps drain and source
    analog function real switch_current;
        input vg, vds, ron, vth, vhigh, isat, alpha;
        real vg, vds, ron, vth, vhigh, isat, alpha;
        real vgs, v, overdrive, saturation, conductance, vdsat, sign;
        begin
            sign = vds < 0 ? -1 : 1;
            vgs = vds < 0 ? vg - vds : vg;
            v = abs(vds);
            overdrive = max(vgs - vth, 0);
            if (overdrive <= 0) begin
                switch_current = 0;
            end else begin
                saturation = isat*pow(overdrive/(vhigh - vth), alpha);
                conductance = overdrive/(ron*(vhigh - vth));
                vdsat = 2*saturation/conductance;
                if (v < vdsat)
                    switch_current = sign*saturation*(2 - v/vdsat)*v/vdsat;
                else
                    switch_current = sign*saturation;
            end
        end
    endfunction

    // drain capacitance, piecewise linear through its values at 0 V, at vmid and at vhigh
    analog function real drain_capacitance;
        input v, c_zero, c_mid, c_high, vmid, vhigh;
        real v, c_zero, c_mid, c_high, vmid, vhigh;
        begin
            if (v <= 0)
                drain_capacitance = c_zero;
            else if (v < vmid)
                drain_capacitance = c_zero + (c_mid - c_zero)*v/vmid;
            else if (v < vhigh)
                drain_capacitance = c_mid + (c_high - c_mid)*(v - vmid)/(vhigh - vmid);
            else
                drain_capacitance = c_high;
        end
    endfunction

    real supply, w, period, cbank_code, gshunt, cload, code;
    real step, tau, gate_now, gate_rate, t;
    integer steps, k, column, iteration, done;
    real s1, s2, s3, s4, k11, k12, k13, k14, k21, k22, k23, k24, k31, k32, k33, k34;
    real k41, k42, k43, k44;
    real x1, x2, x3, x4, f1, f2, f3, f4, m1, m2, m3, m4;
    real j11, j12, j13, j14, j21, j22, j23, j24, j31, j32, j33, j34, j41, j42, j43, j44;
    real delta1, delta2, delta3, delta4, current_scale, voltage_scale, error, det, limit;
    real dx1, dx2, dx3, dx4;
    real sum_cos, sum_sin, sum_feed, sum_drain, amplitude, pload, pdrain, von_v;

    analog begin
        // code and supply at the pins
        code = (V(b0) > vbit ? 1 : 0) + (V(b1) > vbit ? 2 : 0) + (V(b2) > vbit ? 4 : 0)
             + (V(b3) > vbit ? 8 : 0);
        supply = max(V(vdd), 1e-3);

        // circuit values
        w = 2*`M_PI*freq;
        period = 1/freq;
        cbank_code = cbank + code*cunit;
        // The bank's loss is a conductance w C / Q from the drain to the supply, which is an AC
        // ground: to ground it would also burn DC power that the series R-C of the bank cannot.
        gshunt = 1/rfeed_parallel + w*cbank/qbank + w*code*cunit/qunit;
        cload = 1/(w*max(w*lload - xload, 1e-3));

        // RK4 stays accurate while the step is well below the on-state time constant
        tau = ron*(min(min(cdrain_zero, cdrain), cdrain_high) + cbank_code);
        steps = max(nstep, min(2*period/tau + 1, 200000));
        step = period/steps;

        // start from the ideal stage's feed current, R = 0.5768 VDD^2/P (Raab, 1977)
        current_scale = 0.5768*supply/rload;
        voltage_scale = supply;
        x1 = current_scale;
        x2 = 0;
        x3 = 0;
        x4 = supply;
        delta1 = 1e-4*current_scale;
        delta2 = 1e-4*voltage_scale;
        delta3 = 1e-4*current_scale;
        delta4 = 1e-4*voltage_scale;

        // shooting: for each iterate x, the period from x itself (column 0) and from x moved
        // along each state (columns 1 to 4) give F(x) = M(x) - x and the Jacobian of M; the
        // period from the converged x is the one measured
        iteration = 0;
        done = 0;
        column = 0;
        while (!done) begin
            s1 = x1 + (column == 1 ? delta1 : 0);
            s2 = x2 + (column == 2 ? delta2 : 0);
            s3 = x3 + (column == 3 ? delta3 : 0);
            s4 = x4 + (column == 4 ? delta4 : 0);
            sum_cos = 0;
            sum_sin = 0;
            sum_feed = 0;
            sum_drain = 0;
            t = 0;

            // one period, classical fourth-order Runge-Kutta
            for (k = 0; k < steps; k = k + 1) begin
                sum_cos = sum_cos + s3*cos(w*t);
                sum_sin = sum_sin + s3*sin(w*t);
                sum_feed = sum_feed + s1;
                sum_drain = sum_drain + s2;
                `DERIVATIVES(t, s1, s2, s3, s4, k11, k12, k13, k14)
                `DERIVATIVES(t + step/2, s1 + step/2*k11, s2 + step/2*k12, s3 + step/2*k13,
                             s4 + step/2*k14, k21, k22, k23, k24)
                `DERIVATIVES(t + step/2, s1 + step/2*k21, s2 + step/2*k22, s3 + step/2*k23,
                             s4 + step/2*k24, k31, k32, k33, k34)
                `DERIVATIVES(t + step, s1 + step*k31, s2 + step*k32, s3 + step*k33,
                             s4 + step*k34, k41, k42, k43, k44)
                s1 = s1 + step/6*(k11 + 2*k21 + 2*k31 + k41);
                s2 = s2 + step/6*(k12 + 2*k22 + 2*k32 + k42);
                s3 = s3 + step/6*(k13 + 2*k23 + 2*k33 + k43);
                s4 = s4 + step/6*(k14 + 2*k24 + 2*k34 + k44);
                t = t + step;
            end

            if (column == 0) begin
                m1 = s1;
                m2 = s2;
                m3 = s3;
                m4 = s4;
                f1 = m1 - x1;
                f2 = m2 - x2;
                f3 = m3 - x3;
                f4 = m4 - x4;
                error = max(max(abs(f1), abs(f3))/current_scale, max(abs(f2), abs(f4))/voltage_scale);
                if (error < tolerance || iteration >= max_iterations)
                    done = 1;
                else
                    column = 1;
            end else begin
                // Jacobian of M, one column per pass
                if (column == 1) begin
                    j11 = (s1 - m1)/delta1; j21 = (s2 - m2)/delta1;
                    j31 = (s3 - m3)/delta1; j41 = (s4 - m4)/delta1;
                end else if (column == 2) begin
                    j12 = (s1 - m1)/delta2; j22 = (s2 - m2)/delta2;
                    j32 = (s3 - m3)/delta2; j42 = (s4 - m4)/delta2;
                end else if (column == 3) begin
                    j13 = (s1 - m1)/delta3; j23 = (s2 - m2)/delta3;
                    j33 = (s3 - m3)/delta3; j43 = (s4 - m4)/delta3;
                end else begin
                    j14 = (s1 - m1)/delta4; j24 = (s2 - m2)/delta4;
                    j34 = (s3 - m3)/delta4; j44 = (s4 - m4)/delta4;
                end
                column = column + 1;

                if (column > 4) begin
                    // Newton step: (J - I) dx = -F, by Cramer's rule
                    j11 = j11 - 1; j22 = j22 - 1; j33 = j33 - 1; j44 = j44 - 1;
                    det = `DET4(j11, j12, j13, j14, j21, j22, j23, j24,
                                j31, j32, j33, j34, j41, j42, j43, j44);
                    dx1 = `DET4(-f1, j12, j13, j14, -f2, j22, j23, j24,
                                -f3, j32, j33, j34, -f4, j42, j43, j44)/det;
                    dx2 = `DET4(j11, -f1, j13, j14, j21, -f2, j23, j24,
                                j31, -f3, j33, j34, j41, -f4, j43, j44)/det;
                    dx3 = `DET4(j11, j12, -f1, j14, j21, j22, -f2, j24,
                                j31, j32, -f3, j34, j41, j42, -f4, j44)/det;
                    dx4 = `DET4(j11, j12, j13, -f1, j21, j22, j23, -f2,
                                j31, j32, j33, -f3, j41, j42, j43, -f4)/det;

                    // a step of more than VDD or of twice the ideal feed current is cut back
                    limit = max(max(abs(dx1), abs(dx3))/(2*current_scale),
                                max(abs(dx2), abs(dx4))/voltage_scale);
                    if (limit > 1) begin
                        dx1 = dx1/limit; dx2 = dx2/limit; dx3 = dx3/limit; dx4 = dx4/limit;
                    end
                    x1 = x1 + dx1;
                    x2 = x2 + dx2;
                    x3 = x3 + dx3;
                    x4 = x4 + dx4;
                    iteration = iteration + 1;
                    column = 0;
                end
            end
        end

        // figures of the measured period: the drain voltage at turn-on is the state at t = 0
        von_v = x2;
        amplitude = 2.0/steps*sqrt(sum_cos*sum_cos + sum_sin*sum_sin);
        pload = load_efficiency*0.5*rload*amplitude*amplitude;
        pdrain = supply*sum_feed/steps + supply*(supply - sum_drain/steps)/rfeed_parallel;

        // log() is the decimal logarithm in Verilog-A
        V(pout) <+ 10*log(max(pload, 1e-15)/1e-3);
        V(deff) <+ 100*pload/max(pdrain, 1e-15);
        V(eff) <+ 100*pload/max(pdrain + pgate, 1e-15);
        V(von) <+ 100*von_v/supply;
    end
endmodule
