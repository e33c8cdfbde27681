// wasiq mixer core, behavioural

`include "constants.vams"
`include "disciplines.vams"

module wasiq_core(rfp, rfn, vb, lop, lon, out, vdd, gnd);
    inout rfp, rfn, vb, lop, lon, out, vdd, gnd;
    electrical rfp, rfn, vb, lop, lon, out, vdd, gnd;
    electrical lo_quadrature, load, lo_square;

    // input pair
    parameter real g1 = 5e-3 from (0:inf);            // A/V, differential emitter voltage to current
    parameter real g3 = 0;                             // A/V^3
    parameter real gin = 10e-3 from [0:inf);          // S, each emitter pin to gnd
    parameter real cin = 0 from [0:inf);              // F, each emitter pin to gnd

    // quad
    parameter real n = 1 from (0:inf);                // switching ideality, tanh(v_lo / (2 n Vt))
    parameter real glo = 0 from [0:inf);              // S, across the LO pins
    parameter real clo = 0 from [0:inf);              // F, across the LO pins

    // channel gain and phase
    parameter real rf_gain = 1 from (0:inf);          // loss of the RF current on its way to the switches
    parameter real phase = 0 from (-90:90);           // deg, IF phase added by the channel at lo_ref
    parameter real phase_slope = 0;                    // deg/V of LO amplitude
    parameter real phase_curve = 0;                    // deg/V^2
    parameter real lo_ref = 0.25 from (0:inf);        // V, LO amplitude of the phase terms
    parameter real lo_min = 0.1 from (0:inf);         // V, range the phase law was fitted over
    parameter real lo_max = 0.7 from (0:inf);
    parameter real tau_envelope = 1e-9 from (0:inf);  // s, LO amplitude detector
    parameter real flo = 5.76e9 from (0:inf);         // Hz, where the LO quadrature is exact

    // load and follower
    parameter real rt = 1e3;                           // ohm, IF volts per ampere of switched current, signed
    parameter real fpole = 500e6 from (0:inf);        // Hz
    parameter real vdc = 0.7;                          // V, open-circuit IF level
    parameter real rout = 100 from (0:inf);           // ohm
    parameter real idd = 0 from [0:inf);              // A, supply current of the core

    real vt, v_rf, i_rf, v_lo, switching, i_if;
    real amplitude, offset, channel_phase;

    analog begin
        vt = `P_K * $temperature / `P_Q;

        // LO amplitude from its mean square, held inside the fitted range
        I(lo_square) <+ V(lo_square) - V(lop, lon) * V(lop, lon) + tau_envelope * ddt(V(lo_square));
        amplitude = min(sqrt(2 * max(V(lo_square), 0.5 * lo_min * lo_min)), lo_max);
        offset = amplitude - lo_ref;
        channel_phase = phase + phase_slope * offset + phase_curve * offset * offset;

        // LO shifted by the phase term, from the LO and its quadrature out of a fixed all-pass
        I(lo_quadrature) <+ V(lo_quadrature) - V(lop, lon) + ddt(V(lo_quadrature)) / (2 * `M_PI * flo);
        v_rf = V(rfp, rfn);
        v_lo = cos(`M_PI * channel_phase / 180) * V(lop, lon)
               + sin(`M_PI * channel_phase / 180) * (2 * V(lo_quadrature) - V(lop, lon));

        // input pair and quad
        i_rf = g1 * v_rf + g3 * v_rf * v_rf * v_rf;
        switching = tanh(v_lo / (2 * n * vt));
        i_if = rf_gain * i_rf * switching;

        // one-pole load, 1 mS scale on the internal node
        I(load) <+ 1e-3 * (V(load) - rt * i_if) + 1e-3 / (2 * `M_PI * fpole) * ddt(V(load));
        I(out, gnd) <+ (V(out, gnd) - vdc - V(load)) / rout;

        // loading seen by the balun and the transformer
        I(rfp, gnd) <+ gin * V(rfp, gnd) + cin * ddt(V(rfp, gnd));
        I(rfn, gnd) <+ gin * V(rfn, gnd) + cin * ddt(V(rfn, gnd));
        I(lop, lon) <+ glo * V(lop, lon) + clo * ddt(V(lop, lon));

        I(vdd, gnd) <+ idd;
    end
endmodule
