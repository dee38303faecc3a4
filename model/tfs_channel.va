// calmspike channel behavioural model

`include "constants.vams"
`include "disciplines.vams"

module tfs_channel(vdd, vss, ibias, vreset, vthreshold, pd, vpark, en, reset, sense, spike, req_n);
    inout vdd, vss, ibias, vreset, vthreshold, pd, vpark, en, reset, sense, spike, req_n;
    electrical vdd, vss, ibias, vreset, vthreshold, pd, vpark, en, reset, sense, spike, req_n;
    electrical vint, preamp, decision, latch;

    // integration node, without the photodiode
    parameter real c_node = 160e-15 from (0:inf);
    parameter real reset_step = 0.0;
    parameter real leakage = 0.0;
    parameter real r_reset = 7e3 from (0:inf);
    parameter real r_sense = 8e3 from (0:inf);
    parameter real r_park = 20e3 from (0:inf);

    // preamplifier
    parameter real gain = 8.6 from (0:inf);
    parameter real bandwidth = 18e6 from (0:inf);
    parameter real offset = 0.0;
    parameter real supply_rejection = 0.0 from [0:inf);
    parameter real swing = 0.5 from (0:inf);
    parameter real vdd_nominal = 1.8 from (0:inf);

    // decision, latch and request
    parameter real decision_width = 1e-3 from (0:inf);
    parameter real delay = 5e-9 from (0:inf);
    parameter real latch_time = 0.2e-9 from (0:inf);
    parameter real r_request = 1e3 from (0:inf);
    parameter real r_spike = 1e3 from (0:inf);

    // supply and bias pin
    parameter real supply_current = 15e-6 from [0:inf);
    parameter real r_bias = 600e3 from (0:inf);

    // logic levels are read against half the supply over this width
    parameter real logic_width = 20e-3 from (0:inf);

    real supply, on, resetting, sensing;
    real sense_on, overdrive, target, decided, set_term, hold_term, latch_in;

    analog function real level;
        input x, width;
        real x, width;
        begin
            level = 0.5 * (1.0 + tanh(x / width));
        end
    endfunction

    analog function real either;
        input a, b;
        real a, b;
        begin
            either = a + b - a * b;
        end
    endfunction

    analog begin
        supply = V(vdd, vss);
        on = level(V(en, vss) - 0.5 * supply, logic_width);
        resetting = level(V(reset, vss) - 0.5 * supply, logic_width);
        sensing = level(V(sense, vss) - 0.5 * supply, logic_width);

        // reset switch, and the charge it leaves on the node as reset falls
        I(vreset, vint) <+ resetting * V(vreset, vint) / r_reset;
        I(vint, vss) <+ c_node * reset_step * ddt(resetting);

        // node capacitance and leakage (positive leakage charges the node)
        I(vint, vss) <+ c_node * ddt(V(vint, vss));
        I(vss, vint) <+ leakage;

        // photodiode on the node while sensing, parked once a spike is latched
        sense_on = sensing * (1.0 - V(latch, vss) * (1.0 - resetting));
        I(pd, vint) <+ sense_on * V(pd, vint) / r_sense;
        I(pd, vpark) <+ (1.0 - sense_on) * V(pd, vpark) / r_park;

        // preamplifier: gain with one pole, offset referred to the node, supply term
        overdrive = V(vthreshold, vss) + offset - V(vint, vss) + supply_rejection * (supply - vdd_nominal);
        target = on * swing * tanh(gain * overdrive / swing);
        I(preamp, vss) <+ V(preamp, vss) - target;
        I(preamp, vss) <+ ddt(V(preamp, vss)) / (`M_TWO_PI * bandwidth);

        // decision stage: high gain, then the output stage's lag
        decided = level(V(preamp, vss), decision_width);
        I(decision, vss) <+ V(decision, vss) - decided;
        I(decision, vss) <+ ddt(V(decision, vss)) * delay / `M_LN2;

        // latch: transparent in reset, set by a decision while sensing, held otherwise
        set_term = V(decision, vss) * either(resetting, sensing);
        hold_term = V(latch, vss) * either(1.0 - resetting, V(decision, vss));
        latch_in = on * level(either(set_term, hold_term) - 0.5, 0.05);
        I(latch, vss) <+ V(latch, vss) - latch_in;
        I(latch, vss) <+ ddt(V(latch, vss)) * latch_time;

        // spike output and open-drain request
        I(spike, vss) <+ (V(spike, vss) - V(latch, vss) * supply) / r_spike;
        I(req_n, vss) <+ V(latch, vss) * (1.0 - resetting) * V(req_n, vss) / r_request;

        // supply and bias pin
        I(vdd, vss) <+ on * supply_current;
        I(ibias, vss) <+ V(ibias, vss) / r_bias;
    end
endmodule
