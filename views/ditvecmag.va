// ditvecmag behavioural view, fitted to the transistors at tt, 27 C, 1.2 V.
//
// We model what a chip-level simulation sees at the pins: each input pin as a PMOS diode
// below VDD, Iout = sqrt(I1^2 + I2^2 + I3^2) with the typical static error curve, the signal
// path's lag, the output compliance, the supply current, and power-down with the ready
// delay after PD falls or after power-up. The self-test is not modelled: EN1 to EN3,
// D0, D1, SEL_HI and CMP_EN are high-impedance inputs that the view ignores, and CMP is held
// low. OpenVAF is continuous-time only, so every lag below is a state net with a ddt().
//
// The constants marked "fit" were written by views/fit.py into views/fit.txt
// (make view-fit) and typed in here. The others are set by hand.

`include "constants.vams"
`include "disciplines.vams"

module ditvecmag(VDD, VSS, IN1, IN2, IOUT, IOUT_PAD, EN1, EN2, D0, D1, SEL_HI, CMP_EN, CMP, PD, IN3, EN3);
    inout VDD, VSS, IN1, IN2, IOUT, IOUT_PAD, EN1, EN2, D0, D1, SEL_HI, CMP_EN, CMP, PD, IN3, EN3;
    electrical VDD, VSS, IN1, IN2, IOUT, IOUT_PAD, EN1, EN2, D0, D1, SEL_HI, CMP_EN, CMP, PD, IN3, EN3;

    // state nets: signal lag (log of the current), ready delay, output gate
    electrical lag, delay, gate;

    // pin diode, VSG = VT0 + 2 n UT ln(exp(sqrt(I / Ispec)) - 1)
    parameter real pin_vt0 = 0.31939 from (0:1);         // V, fit
    parameter real pin_n = 1.0530 from (0.5:3);          // fit
    parameter real pin_ispec = 100.81e-9 from (0:inf);   // A, fit
    parameter real pin_ut = 25.865e-3 from (0:inf);      // V, kT/q at 27 C
    parameter real c_in = 1.857e-12 from [0:inf);        // F, each pin to VDD, fit at 141 nA a channel

    // static error at 45 degrees, e = c0 + c1 u + c2 u^2 + c3 u^3 with u = ln(A / 1 uA)
    parameter real err_c0 = -12.698e-3;                  // fit
    parameter real err_c1 = -10.873e-3;                  // fit
    parameter real err_c2 = -2.3005e-3;                  // fit
    parameter real err_c3 = -0.28854e-3;                 // fit
    parameter real err_min = 20e-9 from (0:inf);         // A, the error is held below this
    parameter real err_max = 2e-6 from (0:inf);          // A, and above this

    // signal lag, time constant tau_1u x 1 uA / Iout
    parameter real tau_1u = 0.2265e-6 from (0:inf);      // s, fit to the 1 uA to 100 nA step

    // output compliance, Iout x (1 - exp(-(VDD - V(IOUT)) / out_knee))
    parameter real out_knee = 32.64e-3 from (0:inf);     // V, fit at 1 uA

    // supply current from VDD to VSS, besides the pin and output currents
    // idd_out is near 2 because the comparator's copy of Iout always runs to VSS, into its
    // dump while CMP_EN is low and into the comparator while it is high.
    parameter real idd_q = 1.5541e-6 from [0:inf);       // A, bias, fit
    parameter real idd_ch = 2.0007 from [0:inf);         // per A of I1 + I2, fit
    parameter real idd_out = 1.9991 from [0:inf);        // per A of Iout, fit
    parameter real idd_pd = 10e-9 from [0:inf);          // A, with PD high

    // power-down and ready gate
    // The delay is set so that Iout reaches half its value 27.6 us after PD falls, as on the
    // transistors at tt. At power-up it is counted from VDD reaching vdd_on.
    parameter real ready_delay = 25.99e-6 from (0:inf);  // s, power-up or PD falling to the outputs' rise
    parameter real ready_lag = 1e-6 from (0:inf);        // s, the outputs' lag after the delay and after PD rises
    parameter real vdd_on = 0.9 from (0:inf);            // V, supply at which the delay starts
    parameter real v_smooth = 20e-3 from (0:inf);        // V, width of the PD and supply thresholds

    // test-mode pins
    parameter real c_logic = 5e-15 from [0:inf);         // F, each logic input to VSS
    parameter real r_cmp = 2e3 from (0:inf);             // Ohm, CMP to VSS

    // The state nets' equations are scaled by c_state, so that their currents stay near the
    // circuit's and ngspice's tolerances suit them.
    localparam real c_state = 1e-12;
    localparam real i_unit = 1e-6;
    localparam real i_floor = 1e-12;

    real vsg1, vsg2, vsg3, i1, i2, i3, amplitude, u, target, level, enable, supply;
    real y, step_up, ready, head_out, head_pad, i_out, i_pad;

    analog function real pin_current;
        input vsg, vt0, n, ispec, ut;
        real vsg, vt0, n, ispec, ut, x, soft;
        begin
            x = (vsg - vt0) / (2 * n * ut);
            soft = (x > 40) ? x : ln(1 + exp(x));
            pin_current = ispec * soft * soft;
        end
    endfunction

    // falls off as a PMOS in triode near zero headroom, and goes on linearly below it
    analog function real compliance;
        input headroom, knee;
        real headroom, knee;
        begin
            compliance = (headroom > 0) ? 1 - exp(-headroom / knee) : headroom / knee;
        end
    endfunction

    analog begin
        // input pins
        vsg1 = V(VDD, IN1);
        vsg2 = V(VDD, IN2);
        vsg3 = V(VDD, IN3);
        i1 = pin_current(vsg1, pin_vt0, pin_n, pin_ispec, pin_ut);
        i2 = pin_current(vsg2, pin_vt0, pin_n, pin_ispec, pin_ut);
        i3 = pin_current(vsg3, pin_vt0, pin_n, pin_ispec, pin_ut);
        I(VDD, IN1) <+ i1 + c_in * ddt(vsg1);
        I(VDD, IN2) <+ i2 + c_in * ddt(vsg2);
        I(VDD, IN3) <+ i3 + c_in * ddt(vsg3);

        // magnitude with the static error
        amplitude = sqrt(i1 * i1 + i2 * i2 + i3 * i3 + i_floor * i_floor) - i_floor;
        u = ln(min(max(amplitude, err_min), err_max) / i_unit);
        target = amplitude * (1 + err_c0 + u * (err_c1 + u * (err_c2 + u * err_c3)));

        // enable, from PD and the supply
        level = V(VDD, VSS);
        enable = 0.25 * (1 - tanh((V(PD, VSS) - 0.5 * level) / v_smooth))
                       * (1 + tanh((level - vdd_on) / v_smooth));

        // Signal lag in the log domain, with V(lag) = ln(y / i_floor), so tau is tau_1u x 1 uA / y
        // near the end of a step. The rate takes the plain mean of y and the target, because
        // with their log-mean Newton's first step from y = i_floor overflows exp().
        y = i_floor * exp(V(lag));
        I(lag) <+ c_state * ddt(V(lag))
                  - c_state * (ln((enable * target + i_floor) / i_floor) - V(lag))
                    * 0.5 * (enable * target + i_floor + y) / (tau_1u * i_unit);

        // Ready delay: charges towards 2 with tau = ready_delay / ln 2, so it crosses 1 after
        // ready_delay, and resets ten times faster than the gate's lag while disabled.
        I(delay) <+ c_state * ddt(V(delay))
                    - c_state * (enable * (2 - V(delay)) * `M_LN2 / ready_delay
                                 - (1 - enable) * V(delay) * 10 / ready_lag);
        step_up = 0.5 * (1 + tanh((V(delay) - 1) / 0.02));
        I(gate) <+ c_state * ddt(V(gate)) - c_state * (step_up - V(gate)) / ready_lag;
        ready = V(gate);

        // outputs, sourced from VDD
        head_out = V(VDD, IOUT);
        head_pad = V(VDD, IOUT_PAD);
        i_out = ready * (y - i_floor) * compliance(head_out, out_knee);
        i_pad = ready * (y - i_floor) * compliance(head_pad, out_knee);
        I(VDD, IOUT) <+ i_out;
        I(VDD, IOUT_PAD) <+ i_pad;

        // supply
        supply = enable * (idd_q + idd_ch * (i1 + i2) + idd_out * (y - i_floor)) + (1 - enable) * idd_pd;
        I(VDD, VSS) <+ supply;

        // test-mode pins, held off
        I(EN1, VSS) <+ c_logic * ddt(V(EN1, VSS));
        I(EN2, VSS) <+ c_logic * ddt(V(EN2, VSS));
        I(EN3, VSS) <+ c_logic * ddt(V(EN3, VSS));
        I(D0, VSS) <+ c_logic * ddt(V(D0, VSS));
        I(D1, VSS) <+ c_logic * ddt(V(D1, VSS));
        I(SEL_HI, VSS) <+ c_logic * ddt(V(SEL_HI, VSS));
        I(CMP_EN, VSS) <+ c_logic * ddt(V(CMP_EN, VSS));
        I(PD, VSS) <+ c_logic * ddt(V(PD, VSS));
        I(CMP, VSS) <+ V(CMP, VSS) / r_cmp;
    end
endmodule
