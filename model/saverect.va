`include "constants.vams"
`include "disciplines.vams"

module saverect_model(rfp, rfn, dcout, vss);
    inout rfp, rfn, dcout, vss;
    electrical rfp, rfn, dcout, vss;

    // The internal nodes carry unitless states, a switch being open at 0 and
    // closed at 1. OpenVAF gets absdelay, transition, cross and timer wrong,
    // so every edge is a lag on such a node.
    electrical state_a, state_b, rate_a, rate_b, mode;

    // HIGH-SIDE SWITCHES
    parameter real ron_high = 20 from (0:inf);      // ohm, closed
    parameter real offset = 0;                      // V, RF less DCOUT at which the comparator decides
    parameter real t_on = 1n from (0:inf);          // s, RF crossing to half conductance
    parameter real t_late = 0.2n from (0:inf);      // s, current zero to half conductance
    parameter real sharpness = 5m from (0:inf);     // V, input width of the decision
    parameter real swing = 0.05 from (0:0.5);       // share of the lag over which a switch moves
    parameter real v_knee = 0 from [0:inf);         // V, DCOUT at which the delays would grow without bound

    // LOW SIDE
    parameter real ron_low = 12 from (0:inf);       // ohm, at gate voltage v_low
    parameter real v_low = 2.0 from (0:inf);        // V, gate voltage of ron_low
    parameter real vth_low = 0.7 from [0:inf);      // V, extrapolated threshold
    parameter real is_junction = 10f from (0:inf);  // A, drain junction of each low-side device

    // RF PIN LOSS
    parameter real g_rf = 0 from [0:inf);           // S, from each RF pin to VSS while it is high
    parameter real c_rf = 1p from (0:inf);          // F, from each RF pin to VSS

    // START-UP MODE
    parameter real v_handover = 1.2 from (0:inf);   // V, DCOUT at which the comparators take over
    parameter real v_mode = 0.3 from [0:inf);       // V, RF above DCOUT at which the mode drive closes
    parameter real t_mode = 5n from (0:inf);        // s, lag of the mode drive, both edges
    parameter real t_handover = 20n from (0:inf);   // s, lag of the supervisor

    // QUIESCENT CURRENT
    parameter real iq_static = 30u from [0:inf);    // A, at v_iq, falls with DCOUT in proportion
    parameter real c_gate = 1p from [0:inf);        // F, gate charge per opening, over DCOUT
    parameter real v_iq = 1.8 from (0:inf);         // V, DCOUT at which iq_static was taken

    real unit, slowing, closed_a, closed_b, handover, tau_close, tau_open, tau_a, tau_b, error_a, error_b, tau_rate;
    real drive_a, drive_b, gate_low_a, gate_low_b, opening_a, opening_b;

    // Smooth step and smooth max(x, 0), each of width w. The softplus is
    // written so that exp never sees a large argument.
    analog function real step;
        input x, w;
        real x, w;
        step = 0.5 * (1 + tanh(x / w));
    endfunction

    analog function real softplus;
        input x, w;
        real x, w;
        softplus = max(x, 0) + w * ln(1 + exp(-abs(x) / w));
    endfunction

    analog begin
        tau_rate = 1n;
        unit = 1m;

        // HAND-OVER
        handover = step(V(dcout, vss) - v_handover, 20m);
        I(mode) <+ unit * (V(mode) - handover);
        I(mode) <+ unit * t_handover * ddt(V(mode));

        // COMPARATOR DECISIONS
        // Each switch closes on RF above DCOUT by the offset once the comparators
        // run, and on RF above DCOUT by v_mode before that.
        drive_a = V(mode) * step(V(rfp, dcout) - offset, sharpness)
            + (1 - V(mode)) * step(V(rfp, dcout) - v_mode, sharpness);
        drive_b = V(mode) * step(V(rfn, dcout) - offset, sharpness)
            + (1 - V(mode)) * step(V(rfn, dcout) - v_mode, sharpness);

        // SWITCH LAGS
        // A lag of tau reaches half way in tau ln 2, so the measured delays set
        // the time constants. The closing edge takes t_on and the opening edge
        // t_late, chosen smoothly by the sign of the decision less the state.
        // Both delays go as 1 / (DCOUT - v_knee) about v_iq, where they were
        // measured. The tenth in the denominator bounds them at 11 times the
        // measured delays far below the knee.
        slowing = 1.1 * (v_iq - v_knee) / (softplus(V(dcout, vss) - v_knee, 20m) + 0.1 * (v_iq - v_knee));
        tau_close = V(mode) * slowing * t_on / ln(2) + (1 - V(mode)) * t_mode;
        tau_open = V(mode) * slowing * t_late / ln(2) + (1 - V(mode)) * t_mode;
        error_a = drive_a - V(state_a);
        error_b = drive_b - V(state_b);
        tau_a = tau_open + (tau_close - tau_open) * step(error_a, 0.05);
        tau_b = tau_open + (tau_close - tau_open) * step(error_b, 0.05);
        I(state_a) <+ -unit * error_a * tau_rate / tau_a;
        I(state_a) <+ unit * tau_rate * ddt(V(state_a));
        I(state_b) <+ -unit * error_b * tau_rate / tau_b;
        I(state_b) <+ unit * tau_rate * ddt(V(state_b));

        // SWITCH CURRENTS
        // The lag sets when a switch moves and the step sets how fast, as a
        // comparator decides late and its driver then moves the gate quickly.
        closed_a = step(V(state_a) - 0.5, swing);
        closed_b = step(V(state_b) - 0.5, swing);
        I(rfp, dcout) <+ closed_a * V(rfp, dcout) / ron_high;
        I(rfn, dcout) <+ closed_b * V(rfn, dcout) / ron_high;

        // LOW SIDE
        // Each device conducts in its linear region, its gate on the other RF pin.
        gate_low_a = softplus(V(rfn, vss) - vth_low, 20m) / (v_low - vth_low);
        gate_low_b = softplus(V(rfp, vss) - vth_low, 20m) / (v_low - vth_low);
        I(rfp, vss) <+ gate_low_a * V(rfp, vss) / ron_low;
        I(rfn, vss) <+ gate_low_b * V(rfn, vss) / ron_low;

        // Before the low side has gate drive, the drain junctions to the
        // substrate clamp each RF pin near a diode drop below VSS.
        I(vss, rfp) <+ is_junction * (limexp(V(vss, rfp) / $vt) - 1);
        I(vss, rfn) <+ is_junction * (limexp(V(vss, rfn) / $vt) - 1);

        // RF PIN LOSS
        // The comparators' sense branches draw their current from the RF pin
        // that is high, and lose its power there.
        I(rfp, vss) <+ g_rf * softplus(V(rfp, vss), 20m);
        I(rfn, vss) <+ g_rf * softplus(V(rfn, vss), 20m);

        // PIN CAPACITANCE
        // Without it the common mode of the pins has no state, and the cross
        // coupled low side can leave it without a solution.
        I(rfp, vss) <+ c_rf * ddt(V(rfp, vss));
        I(rfn, vss) <+ c_rf * ddt(V(rfn, vss));

        // QUIESCENT CURRENT
        // The driver charges each switch gate to DCOUT once a period, as the
        // switch opens, so the gate current follows the falling rate of the state.
        I(rate_a) <+ unit * (V(rate_a) - tau_rate * ddt(V(state_a)));
        I(rate_b) <+ unit * (V(rate_b) - tau_rate * ddt(V(state_b)));
        opening_a = softplus(-V(rate_a), 1m) - 1m * ln(2);
        opening_b = softplus(-V(rate_b), 1m) - 1m * ln(2);
        I(dcout, vss) <+ iq_static * V(dcout, vss) / v_iq;
        I(dcout, vss) <+ c_gate * V(dcout, vss) * (opening_a + opening_b) / tau_rate;
    end
endmodule
