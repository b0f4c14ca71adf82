// =============================================================================
// ridspa.va   RIDSPA envelope model
// =============================================================================
`include "disciplines.vams"
`include "constants.vams"

module ridspa_model(RFIN, RFOUT, VDDPA, VDD, VSS, PA_ON, DET_ON, VDET, VREF);
    inout RFIN, RFOUT, VDDPA, VDD, VSS, PA_ON, DET_ON, VDET, VREF;
    electrical RFIN, RFOUT, VDDPA, VDD, VSS, PA_ON, DET_ON, VDET, VREF;
    electrical supply_state, bias_state, hold, replica, detector_state;

    // -------------------------------------------------------------------------
    // Parameters, tt fit
    // -------------------------------------------------------------------------
    // Compression curve and supply currents: first cut from `signoff sim
    // signoff/ridspa.toml psat --corner tt` on commit 49e8009 (12.28 dBm,
    // 41.28 mW from VDDPA, 33.01 mW from VDD)
    parameter real vddpa_nominal   = 1.4      from (0:inf);
    parameter real vdd_nominal     = 1.2      from (0:inf);
    parameter real gain            = 6.0      from (0:inf);
    parameter real gain_vdd        = 0.0;
    parameter real gain_vddpa      = 0.0;
    parameter real vsat            = 1.45     from (0:inf);
    parameter real vsat_vddpa      = 1.0;
    parameter real sharpness       = 1.5      from (0:inf);
    parameter real ipa_idle        = 5.0e-3;
    parameter real ipa_output      = 18.0e-3;
    parameter real ipa_vddpa       = 0.0;
    parameter real idd_idle        = 26.0e-3;
    parameter real idd_drive       = 4.0e-3;
    parameter real idd_vdd         = 0.0;
    parameter real ipa_off         = 0.1e-6;
    parameter real idd_off         = 1.0e-6;

    // Enable envelope: first cut from the wake-up bench at tt (4.95 ns to 1 dB)
    parameter real tau_supply_on   = 1.2e-9   from (0:inf);
    parameter real tau_supply_off  = 0.3e-9   from (0:inf);
    parameter real tau_bias_on     = 1.2e-9   from (0:inf);
    parameter real tau_bias_off    = 0.3e-9   from (0:inf);

    // Detector and replica: first cut from the detector's schematic values
    parameter real vdet_idle       = 0.22;
    parameter real vdet_gain       = 0.70     from (0:inf);
    parameter real vdet_knee       = 0.05     from (0:inf);
    parameter real vref_offset     = 0.0;
    parameter real vdet_off        = 0.0;
    parameter real vref_off        = 0.0;
    parameter real c_hold          = 200e-15  from (0:inf);
    parameter real r_rise          = 2.0e3    from (0:inf);
    parameter real i_sink          = 15e-6    from [0:inf);
    parameter real tau_replica     = 1.0e-9   from (0:inf);
    parameter real tau_detector    = 1.0e-9   from (0:inf);
    parameter real r_follower      = 2.0e3    from (0:inf);

    // Logic thresholds are smoothed over this width to keep Newton steps short.
    parameter real logic_width     = 0.03     from (0:inf);

    real vin, vpa, vdd, pa_on, det_on, tau, ssgain, saturation, linear, static_out;
    real out, gate, detector_target, follower_drop, sink, charge, replica_target, on_level;

    analog begin
        vin = max(V(RFIN, VSS), 0.0);
        vpa = V(VDDPA, VSS);
        vdd = V(VDD, VSS);
        pa_on  = 0.5 * (1 + tanh((V(PA_ON, VSS)  - 0.5 * vdd) / logic_width));
        det_on = 0.5 * (1 + tanh((V(DET_ON, VSS) - 0.5 * vdd) / logic_width));

        // ---------------------------------------------------------------------
        // Enable envelope
        // ---------------------------------------------------------------------
        // Two first-order states in cascade, each with its own on and off time
        // constant, stand in for the switch, bias and RF settling delays.
        tau = tau_supply_off + (tau_supply_on - tau_supply_off) * pa_on;
        I(supply_state) <+ (V(supply_state) - pa_on) * 1e-12 / tau;
        I(supply_state) <+ ddt(1e-12 * V(supply_state));

        gate = V(supply_state);
        tau = tau_bias_off + (tau_bias_on - tau_bias_off) * gate;
        I(bias_state) <+ (V(bias_state) - gate) * 1e-12 / tau;
        I(bias_state) <+ ddt(1e-12 * V(bias_state));
        on_level = max(V(bias_state), 0.0);

        // ---------------------------------------------------------------------
        // Compression curve
        // ---------------------------------------------------------------------
        ssgain = gain * (1 + gain_vdd * (vdd - vdd_nominal)) * (1 + gain_vddpa * (vpa - vddpa_nominal));
        saturation = max(vsat * (1 + vsat_vddpa * (vpa - vddpa_nominal)), 1e-3);
        linear = max(ssgain, 0.0) * vin;
        static_out = linear / pow(1 + pow(linear / saturation, 2 * sharpness), 0.5 / sharpness);
        out = on_level * static_out;
        V(RFOUT, VSS) <+ out;

        // ---------------------------------------------------------------------
        // Supply currents
        // ---------------------------------------------------------------------
        I(VDDPA, VSS) <+ ipa_off + V(supply_state) * (ipa_idle + ipa_vddpa * (vpa - vddpa_nominal)
                                   - ipa_off) + on_level * ipa_output * static_out;
        I(VDD, VSS) <+ idd_off + V(supply_state) * (idd_idle + idd_vdd * (vdd - vdd_nominal) - idd_off)
                       + on_level * idd_drive * vin / 0.3162;

        // ---------------------------------------------------------------------
        // Detector and replica
        // ---------------------------------------------------------------------
        // The follower charges the hold node towards the tap peak and the sink
        // pulls it down at i_sink / c_hold. The target is raised by the drop
        // that carries the sink current, so the settled hold level is exactly
        // the fitted detector curve.
        I(detector_state) <+ (V(detector_state) - det_on) * 1e-12 / tau_detector;
        I(detector_state) <+ ddt(1e-12 * V(detector_state));

        detector_target = vdet_idle + vdet_knee * ln(cosh(vdet_gain * out / vdet_knee));
        follower_drop = i_sink * r_rise;
        detector_target = detector_target + follower_drop - pow(0.01, 2) / (4 * follower_drop);
        charge = 0.5 * ((detector_target - V(hold)) + sqrt(pow(detector_target - V(hold), 2) + pow(0.01, 2)))
                 / r_rise;
        sink = V(detector_state) * i_sink * tanh((V(hold) - vdet_off) / 0.01);
        I(hold) <+ ddt(c_hold * V(hold));
        I(hold) <+ -V(detector_state) * charge + sink;
        I(hold) <+ (1 - V(detector_state)) * (V(hold) - vdet_off) * c_hold / tau_detector;

        replica_target = vref_off + V(detector_state) * (vdet_idle + vref_offset - vref_off);
        I(replica) <+ (V(replica) - replica_target) * 1e-12 / tau_replica;
        I(replica) <+ ddt(1e-12 * V(replica));

        I(VDET, VSS) <+ (V(VDET, VSS) - V(hold)) / r_follower;
        I(VREF, VSS) <+ (V(VREF, VSS) - V(replica)) / r_follower;
    end
endmodule
