// ============================================================================
// kunzite_bias.va  Behavioural model of the bias macro's outputs
// ============================================================================
`include "disciplines.vams"
`include "constants.vams"

// The defaults below are design values, not a fit: each corner's fitted set is a .model card
// in model/params/CORNER.spice.

// ---------------------------------------------------------------- sink output
// Current into out, to vss:
//   I = i0 (1 + kline dV + kline2 dV^2) (1 + gout (vo - vref)) K(vo) / K(vref) + i0 sum_k a_k HP_k(V(vdd)) + cpin dvo/dt
//   K(v) = v / (v^nknee + vknee^nknee)^(1 / nknee),  HP_k(s) = s tau_k / (1 + s tau_k)
// dV = V(vdd) - vnom. In power-down, or with en low, every term but cpin gives way to ileak.
module kb_sink_model(out, vdd, vss, pd, en);
    inout out, vdd, vss, pd, en;
    electrical out, vdd, vss, pd, en;
    electrical x1, x2, x3;

    parameter real i0     = 5e-6  from (0:inf);    // current at vref and vnom (A)
    parameter real vnom   = 1.8   from (0:inf);    // supply of i0 (V)
    parameter real vref   = 0.9   from (0:inf);    // pin voltage of i0 (V)
    parameter real kline  = 0.0;                   // line sensitivity (1/V)
    parameter real kline2 = 0.0;                   // its curvature (1/V^2)
    parameter real gout   = 0.0;                   // relative output conductance (1/V)
    parameter real vknee  = 0.1   from (0:inf);    // compliance knee (V)
    parameter real nknee  = 4.0   from [1:inf);    // knee sharpness
    parameter real cpin   = 0.0   from [0:inf);    // pin capacitance (F)
    parameter real a1     = 0.0;                   // ripple sections: gain (1/V) and time constant (s)
    parameter real tau1   = 1e-6  from (0:inf);
    parameter real a2     = 0.0;
    parameter real tau2   = 1e-7  from (0:inf);
    parameter real a3     = 0.0;
    parameter real tau3   = 1e-8  from (0:inf);
    parameter real ileak  = 0.0;                   // output current in power-down (A)
    parameter real vsoft  = 0.01  from (0:inf);    // knee's smoothing of vo near zero (V)
    parameter real pdwidth = 0.02 from (0:inf);    // PD input's transition width (V)

    real vo, vs, dv, knee, knee_ref, idc, iripple, on;

    analog begin
        // ripple sections: x_k is V(vdd) through a first-order lowpass
        I(x1) <+ V(x1) - V(vdd, vss);
        I(x1) <+ tau1 * ddt(V(x1));
        I(x2) <+ V(x2) - V(vdd, vss);
        I(x2) <+ tau2 * ddt(V(x2));
        I(x3) <+ V(x3) - V(vdd, vss);
        I(x3) <+ tau3 * ddt(V(x3));

        // static current
        vo = V(out, vss);
        vs = (vo > 40 * vsoft) ? vo : vsoft * ln(1 + exp(vo / vsoft));
        knee = vs / pow(pow(vs, nknee) + pow(vknee, nknee), 1 / nknee);
        knee_ref = vref / pow(pow(vref, nknee) + pow(vknee, nknee), 1 / nknee);
        dv = V(vdd, vss) - vnom;
        idc = i0 * (1 + kline * dv + kline2 * dv * dv) * (1 + gout * (vo - vref)) * knee / knee_ref;

        // supply ripple
        iripple = i0 * (a1 * (V(vdd, vss) - V(x1)) + a2 * (V(vdd, vss) - V(x2)) + a3 * (V(vdd, vss) - V(x3)));

        // power-down: PD above half the supply
        on = 0.5 * (1 - tanh((V(pd, vss) - 0.5 * V(vdd, vss)) / pdwidth));

        // enable: en above half the supply
        on = on * 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / pdwidth));

        I(out, vss) <+ on * (idc + iripple) + (1 - on) * ileak;
        I(out, vss) <+ cpin * ddt(V(out, vss));
    end
endmodule

// ---------------------------------------------------------------- source output
// Current from vdd into out, with cpin from out to vss:
//   I = i0 (1 + kline dV + kline2 dV^2) (1 - gout (vo - vref)) K(V(vdd) - vo) / K(V(vdd) - vref) + i0 sum_k a_k HP_k(V(vdd))
// The knee is taken on the headroom to vdd, so i0 (1 + kline dV + kline2 dV^2) stays the current at vref.
module kb_src_model(out, vdd, vss, pd, en);
    inout out, vdd, vss, pd, en;
    electrical out, vdd, vss, pd, en;
    electrical x1, x2, x3;

    parameter real i0     = 5e-6  from (0:inf);
    parameter real vnom   = 1.8   from (0:inf);
    parameter real vref   = 0.9   from (0:inf);
    parameter real kline  = 0.0;
    parameter real kline2 = 0.0;
    parameter real gout   = 0.0;
    parameter real vknee  = 0.1   from (0:inf);
    parameter real nknee  = 4.0   from [1:inf);
    parameter real cpin   = 0.0   from [0:inf);
    parameter real a1     = 0.0;
    parameter real tau1   = 1e-6  from (0:inf);
    parameter real a2     = 0.0;
    parameter real tau2   = 1e-7  from (0:inf);
    parameter real a3     = 0.0;
    parameter real tau3   = 1e-8  from (0:inf);
    parameter real ileak  = 0.0;
    parameter real vsoft  = 0.01  from (0:inf);
    parameter real pdwidth = 0.02 from (0:inf);

    real vo, vh, vs, dv, href, knee, knee_ref, idc, iripple, on;

    analog begin
        // ripple sections
        I(x1) <+ V(x1) - V(vdd, vss);
        I(x1) <+ tau1 * ddt(V(x1));
        I(x2) <+ V(x2) - V(vdd, vss);
        I(x2) <+ tau2 * ddt(V(x2));
        I(x3) <+ V(x3) - V(vdd, vss);
        I(x3) <+ tau3 * ddt(V(x3));

        // static current, knee on the headroom
        vo = V(out, vss);
        vh = V(vdd, out);
        vs = (vh > 40 * vsoft) ? vh : vsoft * ln(1 + exp(vh / vsoft));
        knee = vs / pow(pow(vs, nknee) + pow(vknee, nknee), 1 / nknee);

        // headroom at vref, held above vknee while the supply is low (power-up)
        href = V(vdd, vss) - vref - vknee;
        href = vknee + ((href > 40 * vsoft) ? href : vsoft * ln(1 + exp(href / vsoft)));
        knee_ref = href / pow(pow(href, nknee) + pow(vknee, nknee), 1 / nknee);
        dv = V(vdd, vss) - vnom;
        idc = i0 * (1 + kline * dv + kline2 * dv * dv) * (1 - gout * (vo - vref)) * knee / knee_ref;

        // supply ripple
        iripple = i0 * (a1 * (V(vdd, vss) - V(x1)) + a2 * (V(vdd, vss) - V(x2)) + a3 * (V(vdd, vss) - V(x3)));

        // power-down
        on = 0.5 * (1 - tanh((V(pd, vss) - 0.5 * V(vdd, vss)) / pdwidth));

        // enable: en above half the supply
        on = on * 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / pdwidth));

        I(vdd, out) <+ on * (idc + iripple) + (1 - on) * ileak;
        I(out, vss) <+ cpin * ddt(V(out, vss));
    end
endmodule

// ---------------------------------------------------------------- supply current
// Current from vdd to vss besides the source outputs': iq (1 + kq dV) when on, ipd in power-down.
module kb_supply_model(vdd, vss, pd);
    inout vdd, vss, pd;
    electrical vdd, vss, pd;

    parameter real iq      = 30e-6 from [0:inf);   // quiescent current at vnom (A)
    parameter real kq      = 0.0;                  // its line sensitivity (1/V)
    parameter real vnom    = 1.8   from (0:inf);
    parameter real ipd     = 1e-9;                 // supply current in power-down (A)
    parameter real pdwidth = 0.02  from (0:inf);

    real on;

    analog begin
        on = 0.5 * (1 - tanh((V(pd, vss) - 0.5 * V(vdd, vss)) / pdwidth));
        I(vdd, vss) <+ on * iq * (1 + kq * (V(vdd, vss) - vnom)) + (1 - on) * ipd;
    end
endmodule
