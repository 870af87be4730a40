// Digrail behavioural model

`include "disciplines.vams"
`include "constants.vams"

module digrail(VDD, VSS, VSSC);
    inout VDD, VSS, VSSC;
    electrical VDD, VSS, VSSC;
    electrical trigger, gate, timing;

    // Fitted at each corner by the model bench
    parameter real v_on = 1.5 from (0:inf);            // clamp on-voltage, V
    parameter real r_on = 1.0 from (0:inf);            // clamp on-resistance, ohm
    parameter real tau_detector = 29e-9 from (0:inf);  // detector time constant, s
    parameter real v_trip = 0.8 from (0:inf);          // stage 1 trip point on the trigger node at v_standby, V
    parameter real k_trip = 0.2 from [0:inf);          // trip point change per volt of rail
    parameter real w_trip = 0.05 from (0:inf);         // stage 1 transition width, V
    parameter real tau_rise = 1.3e-9 from (0:inf);     // stage 2 charging time of the clamp gates, s
    parameter real v_rise = 0.45;                      // threshold of the stage 2 pull-up against half the rail, V
    parameter real tau_fall = 4e-9 from (0:inf);       // stage 2 discharging time of the clamp gates, s
    parameter real v_fall = 0.9;                       // threshold of the stage 2 pull-down against half the rail, V
    parameter real v_hold = 0.7 from (0:inf);          // latch diode offset from the gate to the trigger node, V
    parameter real r_hold = 5e3 from (0:inf);          // latch diode slope resistance, ohm
    parameter real tau_release = 3e-6 from (0:inf);    // release timer time constant, s
    parameter real i_standby = 1e-6 from [0:inf);      // standby current at v_standby, A
    parameter real v_standby = 3.3 from (0:inf);       // rail voltage of that current, V
    parameter real c_rail = 10e-12 from [0:inf);       // rail capacitance, F

    // Set from the schematic, not fitted
    parameter real c_detector = 1e-12 from (0:inf);    // detector capacitor, F
    parameter real c_divider = 1e-12 from [0:inf);     // trigger divider to VSS, its value above 0.5 V, F
    parameter real c_gate = 7e-12 from (0:inf);        // clamp gate capacitance, F
    parameter real c_lift = 2.3e-12 from [0:inf);      // rail-to-gate lift, the lower gate's ratio of 0.25 on c_gate, F
    parameter real r_bleed = 8e3 from (0:inf);         // low-supply hold resistor on the gate, ohm
    parameter real v_gate_on = 0.7 from (0:inf);       // gate voltage at which the clamp carries half its rail I-V, V
    parameter real w_gate_on = 0.1 from (0:inf);       // width of that turn-on, V
    parameter real v_release = 0.85 from (0:inf);      // shunt threshold on the timer node, read off the release bench at tt, V
    parameter real w_release = 0.1 from (0:inf);       // shunt transition width, V
    parameter real r_shunt = 50 from (0:inf);          // shunt resistance against stage 2, ohm
    parameter real c_timer = 4e-12 from (0:inf);       // release timer capacitor, F
    parameter real v_smooth = 0.05 from (0:inf);       // clamp knee width, V
    parameter real v_saturation = 0.1 from (0:inf);    // drain voltage below which the clamp current falls, V

    real trip, drive, target, rising, conductance, shunt, current;

    // Smooth ramp max(x, 0) with a knee of width w
    analog function real softplus;
        input x, w;
        real x, w;
        begin
            if (x > 0)
                softplus = x + w * ln(1 + exp(-x / w));
            else
                softplus = w * ln(1 + exp(x / w));
        end
    endfunction

    // Drive of a stage cascoded at MID on rail v, against its drive on rail reference
    analog function real strength;
        input v, threshold, reference, w;
        real v, threshold, reference, w;
        begin
            strength = pow(softplus(v / 2 - threshold, w) / softplus(reference / 2 - threshold, w), 2);
        end
    endfunction

    analog begin
        // Detector, an RC on the rail with its divider
        I(VDD, trigger) <+ c_detector * ddt(V(VDD, trigger));
        I(trigger, VSS) <+ c_divider * ddt(V(trigger, VSS));
        I(trigger, VSS) <+ V(trigger, VSS) * (c_detector + c_divider) / tau_detector;

        // Latch diode holds the trigger node below the gate
        I(gate, trigger) <+ softplus(V(gate, VSS) - v_hold - V(trigger, VSS), v_smooth) / r_hold;

        // Stage 1 trip, lower on a lower rail, and release shunt
        trip = softplus(v_trip + k_trip * (V(VDD, VSS) - v_standby), v_smooth);
        drive = 0.5 * (1 + tanh((V(trigger, VSS) - trip) / w_trip));
        shunt = 0.5 * (1 + tanh((V(timing, VSS) - v_release) / w_release));

        // Stage 2 drives the gate towards the rail, the shunt pulls it back
        // Its cascodes have their gates at MID, so both its pull-up and its pull-down weaken on a low
        // rail, the pull-down first, and the bleed resistor is then left to discharge the gate.
        target = drive * V(VDD, VSS);
        rising = 0.5 * (1 + tanh((target - V(gate, VSS)) / v_smooth));
        conductance = rising * strength(V(VDD, VSS), v_rise, v_standby, v_smooth) / tau_rise
            + (1 - rising) * strength(V(VDD, VSS), v_fall, v_standby, v_smooth) / tau_fall;
        I(gate, VSS) <+ c_gate * ddt(V(gate, VSS));
        I(VDD, gate) <+ c_lift * ddt(V(VDD, gate));
        I(gate, VSS) <+ (V(gate, VSS) - target) * c_gate * conductance;
        I(gate, VSS) <+ V(gate, VSS) / r_bleed;
        I(gate, VSS) <+ V(gate, VSS) * shunt / r_shunt;

        // Release timer charges from the gate
        I(gate, timing) <+ V(gate, timing) * c_timer / tau_release;
        I(timing, VSS) <+ c_timer * ddt(V(timing, VSS));

        // Clamp stack, on its rail I-V while the gate is above its turn-on
        current = softplus(V(VDD, VSSC) - v_on, v_smooth) / r_on * tanh(V(VDD, VSSC) / v_saturation)
            * 0.5 * (1 + tanh((V(gate, VSSC) - v_gate_on) / w_gate_on));
        I(VDD, VSSC) <+ current;

        // Standby current and rail capacitance
        I(VDD, VSS) <+ V(VDD, VSS) * i_standby / v_standby;
        I(VDD, VSS) <+ c_rail * ddt(V(VDD, VSS));
    end
endmodule
