// ------------------------------------------------------------------------------
// puktunedfilter.va  behavioural model of the tuned Gm-C low-pass
// ------------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// The ports are the macro's, in its order. Every figure below is a half-circuit
// figure: a transconductance is the current into one output per volt of half
// the differential input, and a capacitance or conductance is per side.
//
// The parameters are fitted by python/puktunedfilter/model.py from block
// simulations at one corner, and hold at that corner only. Quantities that
// move with the control voltage are given at three control voltages (low, mid,
// high: the master's balance at codes 0, 13 and 31) and follow the quadratic
// through those three points, held half their span beyond the outer ones.

module puktunedfilter(vdd, vss, inp, inn, outp, outn, vcm, refp, refn, ibias,
                      t0, t1, t2, t3, t4, vctl, pd, bw5);
    inout vdd, vss, inp, inn, outp, outn, vcm, refp, refn, ibias, t0, t1, t2, t3, t4, vctl, pd, bw5;
    electrical vdd, vss, inp, inn, outp, outn, vcm, refp, refn, ibias, t0, t1, t2, t3, t4, vctl, pd, bw5;

    // node 1, the master outputs, and the pole state of each transconductor
    electrical n1p, n1n, mp, mn;
    electrical state1, state2, state3, state4, state5;

    // bottom plates of the C1 and C2 banks
    electrical b1p, b1n, b2p, b2n;

    // --------------------------------------------------------------------------
    // Parameters
    // --------------------------------------------------------------------------

    // control voltages of the three fitted points
    parameter real vctl_low  = 0.66;
    parameter real vctl_mid  = 0.70;
    parameter real vctl_high = 0.76;

    // reach of the quadratics beyond the outer points (share of their span)
    parameter real reach      = 0.5  from [0:inf);
    parameter real reach_knee = 5e-3 from (0:inf);

    // slave transconductor: gm = scale (knee softplus((vctl - threshold)/knee))^power
    parameter real gm_scale     = 2.7e-3;
    parameter real gm_threshold = 0.63;
    parameter real gm_knee      = 0.04 from (0:inf);
    parameter real gm_power     = 0.8  from (0:inf);
    parameter real go_low       = 1.5e-6;
    parameter real go_mid       = 2.2e-6;
    parameter real go_high      = 3.5e-6;
    parameter real pole_low     = 300e6 from (0:inf);
    parameter real pole_mid     = 500e6 from (0:inf);
    parameter real pole_high    = 800e6 from (0:inf);
    parameter real feed_low     = 0.17e-12;
    parameter real feed_mid     = 0.17e-12;
    parameter real feed_high    = 0.17e-12;
    parameter real a3_low       = 0;
    parameter real a3_mid       = 0;
    parameter real a3_high      = 0;
    parameter real a5_low       = 0;
    parameter real a5_mid       = 0;
    parameter real a5_high      = 0;

    // master transconductor, the same terms
    parameter real mgm_scale     = 2.7e-3;
    parameter real mgm_threshold = 0.63;
    parameter real mgm_knee      = 0.04 from (0:inf);
    parameter real mgm_power     = 0.8  from (0:inf);
    parameter real mgo_low       = 1.5e-6;
    parameter real mgo_mid       = 2.2e-6;
    parameter real mgo_high      = 3.5e-6;
    parameter real mpole_low     = 300e6 from (0:inf);
    parameter real mpole_mid     = 500e6 from (0:inf);
    parameter real mpole_high    = 800e6 from (0:inf);
    parameter real mfeed_low     = 0.17e-12;
    parameter real mfeed_mid     = 0.17e-12;
    parameter real mfeed_high    = 0.17e-12;
    parameter real ma3_low       = 0;
    parameter real ma3_mid       = 0;
    parameter real ma3_high      = 0;
    parameter real mcout_low     = 0.3e-12;
    parameter real mcout_mid     = 0.3e-12;
    parameter real mcout_high    = 0.3e-12;

    // node capacitances as the filter sees them, without the ADC's load
    parameter real c1_low   = 3.3e-12;
    parameter real c1_mid   = 3.3e-12;
    parameter real c1_high  = 3.3e-12;
    parameter real c2_low   = 7.2e-12;
    parameter real c2_mid   = 7.2e-12;
    parameter real c2_high  = 7.2e-12;
    parameter real cin_low  = 0.66e-12;
    parameter real cin_mid  = 0.66e-12;
    parameter real cin_high = 0.66e-12;

    // the same in the 5 MHz mode, with the banks on, and each bank's series resistance
    parameter real c1_bw5_low  = 6.6e-12;
    parameter real c1_bw5_mid  = 6.6e-12;
    parameter real c1_bw5_high = 6.6e-12;
    parameter real c2_bw5_low  = 14.4e-12;
    parameter real c2_bw5_mid  = 14.4e-12;
    parameter real c2_bw5_high = 14.4e-12;
    parameter real r1_bw5      = 40 from (0:inf);
    parameter real r2_bw5      = 20 from (0:inf);

    // divider and trimmed reference resistor
    parameter real k          = 0.256 from (0:1);
    parameter real rdiv       = 37e3  from (0:inf);
    parameter real trim_fixed = 56e-6;
    parameter real trim_bit0  = 2.5e-6;
    parameter real trim_bit1  = 5e-6;
    parameter real trim_bit2  = 10e-6;
    parameter real trim_bit3  = 20e-6;
    parameter real trim_bit4  = 40e-6;
    parameter real trim_width = 0.05 from (0:inf);

    // error amplifier: output ea_vout at input ea_vin, slope ea_gain there
    parameter real ea_gain = 6000   from (0:inf);
    parameter real ea_pole = 150    from (0:inf);
    parameter real ea_vin  = 0;
    parameter real ea_vout = 0.7;
    parameter real ea_rout = 1e3    from (0:inf);
    parameter real ea_bend = 0.02   from (0:inf);

    // common-mode feedback, and the bias pin's diode
    parameter real gcm   = 1e-3 from (0:inf);
    parameter real rbias = 70e3 from (0:inf);

    // power-down: pin threshold width, leak of the floating nodes, fall of vctl
    parameter real pd_width = 0.05  from (0:inf);
    parameter real pd_leak  = 1e-9  from (0:inf);
    parameter real pd_fall  = 20e-9 from (0:inf);

    // mode pin threshold width, and the leak of the banks' plates while off
    parameter real bw5_width = 0.05 from (0:inf);
    parameter real bank_leak = 1e-9 from (0:inf);

    // --------------------------------------------------------------------------
    // Functions
    // --------------------------------------------------------------------------

    // written so that exp never overflows
    analog function real softplus;
        input z;
        real z;
        softplus = max(z, 0.0) + ln(1.0 + exp(-abs(z)));
    endfunction

    // the quadratic through (x0, y0), (x1, y1), (x2, y2)
    analog function real quadratic;
        input x, x0, x1, x2, y0, y1, y2;
        real x, x0, x1, x2, y0, y1, y2;
        quadratic = y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
                  + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
                  + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1));
    endfunction

    // x held between low and high, with soft knees
    analog function real held;
        input x, low, high, knee;
        real x, low, high, knee;
        held = x + knee * softplus((low - x) / knee) - knee * softplus((x - high) / knee);
    endfunction

    analog function real transconductance;
        input vc, scale, threshold, knee, power;
        real vc, scale, threshold, knee, power;
        transconductance = scale * pow(knee * softplus((vc - threshold) / knee) + 1e-30, power);
    endfunction

    analog function real logic_level;
        input level, supply, width;
        real level, supply, width;
        logic_level = 0.5 * (1.0 + tanh((level - supply / 2.0) / width));
    endfunction

    // --------------------------------------------------------------------------
    // Equations
    // --------------------------------------------------------------------------

    real supply, vc, vq, span, gm, go, tau, feed, a3, a5, c1, c2, cin, bank1, bank2;
    real mgm, mgo, mtau, mfeed, ma3, mcout, vdrive, gtrim;
    real vin1, vin2, vin3, vin4;
    real line, target, cea;
    real asleep, awake, slow;

    analog begin
        supply = V(vdd, vss);
        vc     = V(vctl, vss);
        asleep = logic_level(V(pd, vss), supply, pd_width);
        awake  = 1.0 - asleep;
        slow   = logic_level(V(bw5, vss), supply, bw5_width);

        // The quadratics are read at vq, which stops half a span beyond the
        // outer points. Power-down takes vctl to zero, far outside them, where
        // cin alone would turn negative at ff_cold.
        span = vctl_high - vctl_low;
        vq   = held(vc, vctl_low - reach * span, vctl_high + reach * span, reach_knee);

        // slave transconductor at this control voltage
        gm   = transconductance(vc, gm_scale, gm_threshold, gm_knee, gm_power);
        go   = quadratic(vq, vctl_low, vctl_mid, vctl_high, go_low, go_mid, go_high);
        tau  = 1.0 / (2.0 * `M_PI * exp(quadratic(vq, vctl_low, vctl_mid, vctl_high,
                                                  ln(pole_low), ln(pole_mid), ln(pole_high))));
        feed = quadratic(vq, vctl_low, vctl_mid, vctl_high, feed_low, feed_mid, feed_high);
        a3   = quadratic(vq, vctl_low, vctl_mid, vctl_high, a3_low, a3_mid, a3_high);
        a5   = quadratic(vq, vctl_low, vctl_mid, vctl_high, a5_low, a5_mid, a5_high);

        // master transconductor
        mgm   = transconductance(vc, mgm_scale, mgm_threshold, mgm_knee, mgm_power);
        mgo   = quadratic(vq, vctl_low, vctl_mid, vctl_high, mgo_low, mgo_mid, mgo_high);
        mtau  = 1.0 / (2.0 * `M_PI * exp(quadratic(vq, vctl_low, vctl_mid, vctl_high,
                                                   ln(mpole_low), ln(mpole_mid), ln(mpole_high))));
        mfeed = quadratic(vq, vctl_low, vctl_mid, vctl_high, mfeed_low, mfeed_mid, mfeed_high);
        ma3   = quadratic(vq, vctl_low, vctl_mid, vctl_high, ma3_low, ma3_mid, ma3_high);
        mcout = quadratic(vq, vctl_low, vctl_mid, vctl_high, mcout_low, mcout_mid, mcout_high);

        c1  = quadratic(vq, vctl_low, vctl_mid, vctl_high, c1_low, c1_mid, c1_high);
        c2  = quadratic(vq, vctl_low, vctl_mid, vctl_high, c2_low, c2_mid, c2_high);
        cin = quadratic(vq, vctl_low, vctl_mid, vctl_high, cin_low, cin_mid, cin_high);

        // what the banks add in the 5 MHz mode
        bank1 = quadratic(vq, vctl_low, vctl_mid, vctl_high,
                          c1_bw5_low, c1_bw5_mid, c1_bw5_high) - c1;
        bank2 = quadratic(vq, vctl_low, vctl_mid, vctl_high,
                          c2_bw5_low, c2_bw5_mid, c2_bw5_high) - c2;

        // ----------------------------------------------------------------------
        // Biquad
        // ----------------------------------------------------------------------

        // Each transconductor is i = gm x - feed d(vin)/dt into its + output,
        // where x is vin (1 + a3 vin^2 + a5 vin^4) through the pole. Power-down
        // turns off every output current, go and common-mode feedback with it.
        vin1 = V(inp, inn);
        vin2 = V(n1n, n1p);
        vin3 = V(n1p, n1n);
        vin4 = V(outn, outp);

        I(state1) <+ V(state1) - vin1 * (1.0 + a3 * vin1 * vin1 + a5 * vin1 * vin1 * vin1 * vin1);
        I(state1) <+ ddt(tau * V(state1));
        I(state2) <+ V(state2) - vin2 * (1.0 + a3 * vin2 * vin2 + a5 * vin2 * vin2 * vin2 * vin2);
        I(state2) <+ ddt(tau * V(state2));
        I(state3) <+ V(state3) - vin3 * (1.0 + a3 * vin3 * vin3 + a5 * vin3 * vin3 * vin3 * vin3);
        I(state3) <+ ddt(tau * V(state3));
        I(state4) <+ V(state4) - vin4 * (1.0 + a3 * vin4 * vin4 + a5 * vin4 * vin4 * vin4 * vin4);
        I(state4) <+ ddt(tau * V(state4));

        // input, damping and feedback into node 1, then the second integrator
        I(n1p, n1n)   <+ awake * (-(gm * V(state1) - ddt(feed * vin1)) / 2.0 + go / 2.0 * V(n1p, n1n));
        I(n1p, n1n)   <+ awake * (-(gm * V(state2) - ddt(feed * vin2)) / 2.0 + go / 2.0 * V(n1p, n1n));
        I(n1p, n1n)   <+ awake * (-(gm * V(state4) - ddt(feed * vin4)) / 2.0 + go / 2.0 * V(n1p, n1n));
        I(outp, outn) <+ awake * (-(gm * V(state3) - ddt(feed * vin3)) / 2.0 + go / 2.0 * V(outp, outn));

        I(n1p, vss)  <+ ddt(c1 * V(n1p, vss));
        I(n1n, vss)  <+ ddt(c1 * V(n1n, vss));
        I(outp, vss) <+ ddt(c2 * V(outp, vss));
        I(outn, vss) <+ ddt(c2 * V(outn, vss));
        I(inp, vss)  <+ ddt(cin * V(inp, vss));
        I(inn, vss)  <+ ddt(cin * V(inn, vss));

        // common-mode feedback holds each pair's mean at vcm
        I(n1p, vss)  <+ awake * gcm * ((V(n1p, vss) + V(n1n, vss)) / 2.0 - V(vcm, vss));
        I(n1n, vss)  <+ awake * gcm * ((V(n1p, vss) + V(n1n, vss)) / 2.0 - V(vcm, vss));
        I(outp, vss) <+ awake * gcm * ((V(outp, vss) + V(outn, vss)) / 2.0 - V(vcm, vss));
        I(outn, vss) <+ awake * gcm * ((V(outp, vss) + V(outn, vss)) / 2.0 - V(vcm, vss));

        // Powered down, node 1 and the outputs float. Each keeps pd_leak to vcm,
        // where it sits while running, so that a DC solution exists. With the
        // node capacitances that is a time constant of milliseconds, so over a
        // pulse the nodes hold their charge as the transistor circuit's do.
        I(n1p, vcm)  <+ asleep * pd_leak * V(n1p, vcm);
        I(n1n, vcm)  <+ asleep * pd_leak * V(n1n, vcm);
        I(outp, vcm) <+ asleep * pd_leak * V(outp, vcm);
        I(outn, vcm) <+ asleep * pd_leak * V(outn, vcm);

        // ----------------------------------------------------------------------
        // Banks
        // ----------------------------------------------------------------------

        // Each bank is its capacitance in series with its switch, whose
        // conductance follows bw5. Off, the plate floats with bank_leak to vss,
        // where it rests, so the bank joins its node without a step. The series
        // resistance stays in because its loss, which grows with frequency,
        // lowers the 5 MHz cutoff by up to 0.8% at code 31.
        I(n1p, b1p)  <+ ddt(bank1 * V(n1p, b1p));
        I(n1n, b1n)  <+ ddt(bank1 * V(n1n, b1n));
        I(outp, b2p) <+ ddt(bank2 * V(outp, b2p));
        I(outn, b2n) <+ ddt(bank2 * V(outn, b2n));
        I(b1p, vss)  <+ (slow / r1_bw5 + bank_leak) * V(b1p, vss);
        I(b1n, vss)  <+ (slow / r1_bw5 + bank_leak) * V(b1n, vss);
        I(b2p, vss)  <+ (slow / r2_bw5 + bank_leak) * V(b2p, vss);
        I(b2n, vss)  <+ (slow / r2_bw5 + bank_leak) * V(b2n, vss);

        // ----------------------------------------------------------------------
        // Master
        // ----------------------------------------------------------------------

        vdrive = k * V(refp, refn);
        I(refp, refn) <+ V(refp, refn) / rdiv;

        I(state5) <+ V(state5) - vdrive * (1.0 + ma3 * vdrive * vdrive);
        I(state5) <+ ddt(mtau * V(state5));
        I(mp, mn)  <+ awake * (-(mgm * V(state5) - ddt(mfeed * vdrive)) / 2.0 + mgo / 2.0 * V(mp, mn));
        I(mp, vss) <+ ddt(mcout * V(mp, vss));
        I(mn, vss) <+ ddt(mcout * V(mn, vss));
        I(mp, vss) <+ awake * gcm * ((V(mp, vss) + V(mn, vss)) / 2.0 - V(vcm, vss));
        I(mn, vss) <+ awake * gcm * ((V(mp, vss) + V(mn, vss)) / 2.0 - V(vcm, vss));

        // trimmed resistors from the opposite reference to each master output
        gtrim = trim_fixed
              + trim_bit0 * logic_level(V(t0, vss), supply, trim_width)
              + trim_bit1 * logic_level(V(t1, vss), supply, trim_width)
              + trim_bit2 * logic_level(V(t2, vss), supply, trim_width)
              + trim_bit3 * logic_level(V(t3, vss), supply, trim_width)
              + trim_bit4 * logic_level(V(t4, vss), supply, trim_width);
        I(refn, mp) <+ gtrim * V(refn, mp);
        I(refp, mn) <+ gtrim * V(refp, mn);

        // ----------------------------------------------------------------------
        // Error amplifier
        // ----------------------------------------------------------------------

        // The straight line through (ea_vin, ea_vout) with slope ea_gain, bent
        // smoothly onto the rails, then one pole (cea on ea_rout).
        line   = ea_vout + ea_gain * (V(mn, mp) - ea_vin);
        target = line - ea_bend * softplus((line - supply) / ea_bend)
                      + ea_bend * softplus(-line / ea_bend);
        cea    = 1.0 / (2.0 * `M_PI * ea_pole * ea_rout);
        I(vctl, vss) <+ awake * (V(vctl, vss) - target) / ea_rout;
        I(vctl, vss) <+ ddt(cea * V(vctl, vss));

        // Powered down, the drive is off and vctl falls to vss with time
        // constant pd_fall. The pull-down is scaled to cea because cea is the
        // pole's stand-in, far larger than the pin's own capacitance.
        I(vctl, vss) <+ asleep * cea / pd_fall * V(vctl, vss);

        // bias pin
        I(ibias, vss) <+ V(ibias, vss) / rbias;
    end
endmodule
