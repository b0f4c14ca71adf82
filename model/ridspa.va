// =============================================================================
// ridspa.va   RIDSPA envelope model
// =============================================================================
`include "disciplines.vams"
`include "constants.vams"

// Logic levels and steps are smoothed with tanh, because OpenVAF has no
// working transition or cross, and a hard step stalls the time step control.
`define STEP(x, width) (0.5 * (1 + tanh((x) / (width))))

module ridspa_model(RFIN, RFOUT, VDDPA, VDD, VSS, PA_ON, DET_ON, VDET, VREF);
    inout RFIN, RFOUT, VDDPA, VDD, VSS, PA_ON, DET_ON, VDET, VREF;
    electrical RFIN, RFOUT, VDDPA, VDD, VSS, PA_ON, DET_ON, VDET, VREF;
    electrical supply, bias, carrier, detector, kick_fast, kick_slow, hold, replica;

    // -------------------------------------------------------------------------
    // Compression curve and supply currents, tt fit
    // -------------------------------------------------------------------------
    // Fitted by signoff sim signoff/ridspa.toml model --corner tt on commit
    // 9b090f9. The off currents are the offstate bench's at tt on commit
    // d53ddc8 (its VDD figure holds the sequencer in reset, and its VDDPA
    // figure, -0.7 nA, is taken as zero). idd_detector is from make
    // model-envelope on commit 66074d6.
    parameter real vddpa_nominal   = 1.4          from (0:inf);
    parameter real vdd_nominal     = 1.2          from (0:inf);
    parameter real gain            = 18.702       from (0:inf);
    parameter real gain_vdd        = 1.1745;
    parameter real vsat            = 1.3493       from (0:inf);
    parameter real vsat_vddpa      = 0.96744;
    parameter real sharpness       = 0.96512      from (0:inf);
    parameter real ipa_idle        = 25.113e-3;
    parameter real ipa_vddpa       = 17.461e-3;
    parameter real ipa_output      = 2.8384e-3;
    parameter real idd_idle        = 23.796e-3;
    parameter real idd_vdd         = 19.273e-3;
    parameter real idd_drive       = 16.515e-3;
    parameter real drive_knee      = 0.15         from (0:inf);
    parameter real ipa_off         = 0.0;
    parameter real idd_off         = 1.17e-6;
    parameter real idd_detector    = 32.45e-6;

    // -------------------------------------------------------------------------
    // Enable envelope, tt fit
    // -------------------------------------------------------------------------
    // Fitted by make model-envelope on commit 66074d6 to a burst record on
    // transistors at 0 dBm (enable edge, 10 ns on, 6 ns off)
    parameter real tau_supply_on   = 0.611e-9     from (0:inf);
    parameter real tau_supply_off  = 1.783e-9     from (0:inf);
    parameter real tau_bias_on     = 1.460e-9     from (0:inf);
    parameter real tau_bias_off    = 5.796e-9     from (0:inf);
    parameter real foot_level      = 0.9          from (0:1);
    parameter real foot_width      = 0.01         from (0:inf);
    parameter real tau_output      = 0.298e-9     from (0:inf);

    // -------------------------------------------------------------------------
    // Detector and replica, tt fit
    // -------------------------------------------------------------------------
    // Fitted by make model-envelope on commit 66074d6. vref_idle is the
    // replica level there (0.19899 V) lowered by 7.0 mV, so that VDET - VREF
    // crosses zero at 2.65 dBm, the mean trip of 15 mismatch samples of
    // signoff sim signoff/ridspa.toml trip --corner tt on commit d53ddc8.
    // tau_leak was not measured and only sets how slowly the nodes fall with
    // DET_ON low. r_follower is 1/gm of a follower at its 13 uA sink current.
    parameter real vdet_idle       = 0.03627;
    parameter real vdet_gain       = 0.63695      from (0:inf);
    parameter real vdet_knee       = 0.16175      from (0:inf);
    parameter real vdet_off        = 0.02138;
    parameter real vdet_off_drop   = 0.2412;
    parameter real vref_idle       = 0.19196;
    parameter real vref_vdd        = 0.03227;
    parameter real vref_off        = 0.02675;
    parameter real vref_kick       = 0.9793;
    parameter real tau_kick_rise   = 3.6e-12      from (0:inf);
    parameter real tau_kick_fall   = 0.987e-9     from (0:inf);
    parameter real tau_detector    = 21e-12       from (0:inf);
    parameter real c_hold          = 200e-15      from (0:inf);
    parameter real r_rise          = 2154         from (0:inf);
    parameter real i_sink          = 12.96e-6     from [0:inf);
    parameter real tau_leak        = 1.0e-6       from (0:inf);
    parameter real r_follower      = 2.6e3        from (0:inf);
    parameter real logic_width     = 0.03         from (0:inf);

    real vin, vpa, vdd, pa_on, det_on, on, ssgain, saturation, linear, static_out, out;
    real foot, enabled, sense, follow_drop, detector_on, detector_off, replica_target;

    analog function real charge;
        input target, level, width, resistance;
        real target, level, width, resistance;
        charge = 0.5 * ((target - level) + sqrt(pow(target - level, 2) + pow(width, 2))) / resistance;
    endfunction

    // With DET_ON low no sink runs, so a node charges up through its follower
    // but falls back only by leakage.
    analog function real relax;
        input level, target, capacitance, resistance, tau;
        real level, target, capacitance, resistance, tau;
        relax = (level - target) * capacitance * (1 / tau + (1 / (resistance * capacitance) - 1 / tau)
                                                  * `STEP(target - level, 0.005));
    endfunction

    analog function real settle;
        input state, target, tau;
        real state, target, tau;
        settle = (state - target) * 1e-12 / tau;
    endfunction

    analog begin
        vin = max(V(RFIN, VSS), 0.0);
        vpa = V(VDDPA, VSS);
        vdd = V(VDD, VSS);
        pa_on  = `STEP(V(PA_ON, VSS) - 0.5 * vdd, logic_width);
        det_on = `STEP(V(DET_ON, VSS) - 0.5 * vdd, logic_width);

        // ---------------------------------------------------------------------
        // Enable envelope
        // ---------------------------------------------------------------------
        // Each state is a 1 pF node with a conductance of 1 pF over its time
        // constant, so its voltage runs from 0 (off) to 1 (on). The driver
        // footer closes once the bias is within 10 % of its final value, which
        // gives the dead time ahead of the output rise.
        I(supply) <+ settle(V(supply), pa_on, tau_supply_off + (tau_supply_on - tau_supply_off) * pa_on);
        I(supply) <+ ddt(1e-12 * V(supply));
        I(bias) <+ settle(V(bias), pa_on, tau_bias_off + (tau_bias_on - tau_bias_off) * pa_on);
        I(bias) <+ ddt(1e-12 * V(bias));
        foot = `STEP(V(bias) - foot_level, foot_width);
        I(carrier) <+ settle(V(carrier), foot * V(supply), tau_output);
        I(carrier) <+ ddt(1e-12 * V(carrier));
        on = max(V(carrier), 0.0);
        enabled = max(V(supply), 0.0);

        // ---------------------------------------------------------------------
        // Compression curve
        // ---------------------------------------------------------------------
        ssgain = max(gain * (1 + gain_vdd * (vdd - vdd_nominal)), 0.0);
        saturation = max(vsat * (1 + vsat_vddpa * (vpa - vddpa_nominal)), 1e-3);
        linear = ssgain * vin;
        static_out = linear / pow(1 + pow(linear / saturation, 2 * sharpness), 0.5 / sharpness);
        out = on * static_out;
        V(RFOUT, VSS) <+ out;

        // ---------------------------------------------------------------------
        // Supply currents
        // ---------------------------------------------------------------------
        I(VDDPA, VSS) <+ ipa_off + enabled * (ipa_idle + ipa_vddpa * (vpa - vddpa_nominal) - ipa_off)
                         + ipa_output * pow(out, 2);
        I(VDD, VSS) <+ idd_off + on * (idd_idle + idd_vdd * (vdd - vdd_nominal)
                                       + idd_drive * pow(vin, 2) / (vin + drive_knee) - idd_off)
                       + idd_detector * V(detector);

        // ---------------------------------------------------------------------
        // Detector and replica
        // ---------------------------------------------------------------------
        I(detector) <+ settle(V(detector), det_on, tau_detector);
        I(detector) <+ ddt(1e-12 * V(detector));
        sense = max(min(V(detector), 1.0), 0.0);

        // With DET_ON high the follower charges its node towards the tap peak,
        // and the sink pulls it down at i_sink / c_hold. The target is raised
        // by the drop that carries the sink current, so the settled level is
        // exactly the fitted detector curve.
        follow_drop = i_sink * r_rise - pow(0.01, 2) / (4 * i_sink * r_rise);
        detector_on = vdet_idle + sqrt(pow(vdet_gain * out, 2) + pow(vdet_knee, 2)) - vdet_knee;
        detector_off = vdet_off + 0.02 * ln(1 + exp((detector_on - vdet_idle - vdet_off_drop) / 0.02));
        I(hold) <+ ddt(c_hold * V(hold));
        I(hold) <+ sense * (i_sink * tanh((V(hold) - vdet_off) / 0.01)
                            - charge(detector_on + follow_drop, V(hold), 0.01, r_rise));
        I(hold) <+ (1 - sense) * relax(V(hold), detector_off, c_hold, r_rise, tau_leak);

        // The replica gate starts high as its bias wakes, so VREF overshoots
        // and then falls at the sink's slew rate.
        I(kick_fast) <+ settle(V(kick_fast), det_on, tau_kick_rise);
        I(kick_fast) <+ ddt(1e-12 * V(kick_fast));
        I(kick_slow) <+ settle(V(kick_slow), det_on, tau_kick_fall);
        I(kick_slow) <+ ddt(1e-12 * V(kick_slow));
        replica_target = vref_idle + vref_vdd * (vdd - vdd_nominal) + follow_drop
                         + vref_kick * max(V(kick_fast) - V(kick_slow), 0.0);
        I(replica) <+ ddt(c_hold * V(replica));
        I(replica) <+ sense * (i_sink * tanh((V(replica) - vref_off) / 0.01)
                               - charge(replica_target, V(replica), 0.01, r_rise));
        I(replica) <+ (1 - sense) * relax(V(replica), vref_off, c_hold, r_rise, tau_leak);

        I(VDET, VSS) <+ (V(VDET, VSS) - V(hold)) / r_follower;
        I(VREF, VSS) <+ (V(VREF, VSS) - V(replica)) / r_follower;
    end
endmodule
