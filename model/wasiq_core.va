// wasiq mixer core, behavioural

`include "constants.vams"
`include "disciplines.vams"

module wasiq_core(rfp, rfn, vb, lop, lon, out, vdd, gnd);
    inout rfp, rfn, vb, lop, lon, out, vdd, gnd;
    electrical rfp, rfn, vb, lop, lon, out, vdd, gnd;
    electrical rf_lag, lo_lag, load;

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
    parameter real phase = 0 from (-90:90);           // deg, IF phase added by the channel
    parameter real frf = 5.8e9 from (0:inf);          // Hz, where the phase term is set
    parameter real flo = 5.76e9 from (0:inf);

    // load and follower
    parameter real rt = 1e3;                           // ohm, IF volts per ampere of switched current, signed
    parameter real fpole = 500e6 from (0:inf);        // Hz
    parameter real vdc = 0.7;                          // V, open-circuit IF level
    parameter real rout = 100 from (0:inf);           // ohm
    parameter real idd = 0 from [0:inf);              // A, supply current of the core

    real vt, v_rf, i_rf, v_lo, switching, i_if;
    real tau_rf, tau_lo;

    analog begin
        vt = `P_K * $temperature / `P_Q;

        // phase term as a first-order all-pass on the LO for a lead, on the RF for a lag
        tau_lo = 0;
        tau_rf = 0;
        if (phase > 0)
            tau_lo = tan(`M_PI * phase / 360) / (2 * `M_PI * flo);
        else
            tau_rf = tan(-`M_PI * phase / 360) / (2 * `M_PI * frf);

        I(rf_lag) <+ V(rf_lag) - V(rfp, rfn) + tau_rf * ddt(V(rf_lag));
        I(lo_lag) <+ V(lo_lag) - V(lop, lon) + tau_lo * ddt(V(lo_lag));
        v_rf = 2 * V(rf_lag) - V(rfp, rfn);
        v_lo = 2 * V(lo_lag) - V(lop, lon);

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
