`include "constants.vams"
`include "disciplines.vams"

module adsm(vdd, vss, inp, inn, outp, outn);
inout vdd, vss, inp, inn, outp, outn;
electrical vdd, vss, inp, inn, outp, outn;
electrical integrator, state, stage;

// transconductor
parameter real gm = 318e-9 from (0:inf);
parameter real ioffset = 0.0;
parameter real a2 = 0.0;
parameter real a3 = 0.0;
parameter real gout = 14e-9 from [0:inf);

// integrator, differential
parameter real cint = 3.5e-12 from (0:inf);

// dac
parameter real idac = 160e-9 from (0:inf);

// comparator
parameter real vh_rise = 0.1 from (0:inf);
parameter real vh_fall = 0.1 from (0:inf);
parameter real tau_rise = 100e-9 from (0:inf);
parameter real tau_fall = 100e-9 from (0:inf);
parameter real gain_rise = 2.0 from (1:inf);
parameter real gain_fall = 2.0 from (1:inf);
parameter real tau_out_rise = 100e-9 from (0:inf);
parameter real tau_out_fall = 100e-9 from (0:inf);

// kick charge against the slope ahead of the edge
parameter real qkick_rise = 0.0;
parameter real qkick_rise_slope = 0.0;
parameter real qkick_fall = 0.0;
parameter real qkick_fall_slope = 0.0;

// dac switched charge
parameter real csw = 0.0 from [0:inf);

// outputs
parameter real rout = 1e3 from (0:inf);

real vin, current, slope_rise, slope_fall, q_rise, q_fall;
real falling, heading, gain, tau, tau_out, margin, trip, scale, centre, drive, steer;

analog begin
    vin = V(inp, inn);
    current = ioffset + gm * (vin + a2 * vin * vin - a3 * vin * vin * vin);

    steer = tanh(V(stage) / 0.05);

    // each edge takes its own regeneration, chosen by the level it leaves
    falling = 0.5 * (1.0 + steer);
    heading = 0.5 * (1.0 + tanh(V(state) / 0.05));
    gain = gain_rise + falling * (gain_fall - gain_rise);
    tau = tau_rise + falling * (tau_fall - tau_rise);
    tau_out = tau_out_rise + heading * (tau_out_fall - tau_out_rise);

    // the low branch of s = tanh(gain s + w) folds at w = trip, so the input is scaled to put
    // that fold at +vh_rise and its mirror at -vh_fall
    margin = sqrt(1.0 - 1.0 / gain);
    trip = gain * margin - 0.5 * ln((1.0 + margin) / (1.0 - margin));
    scale = trip / (0.5 * (vh_rise + vh_fall));
    centre = 0.5 * (vh_rise - vh_fall);

    // a zero-input start would sit on the metastable point, so the state is nudged for the first 20 ns
    drive = scale * (V(integrator) - centre) + 0.5 * exp(-$abstime / 20e-9);

    I(state) <+ ddt(V(state)) + (V(state) - tanh(gain * V(state) + drive)) / tau;
    I(stage) <+ ddt(V(stage)) + (V(stage) - tanh(V(state) / 0.05)) / tau_out;

    // kicks
    slope_rise = (current + idac) / cint;
    slope_fall = (idac - current) / cint;
    q_rise = qkick_rise + qkick_rise_slope * slope_rise;
    q_fall = qkick_fall + qkick_fall_slope * slope_fall;

    // every toggle moves the mean of the two edges' kicks toward the opposite trip point, as a
    // function of steer, because a capacitive kick returns on the next edge what it took
    //
    // the dac's common nodes follow the side they feed, so each toggle also moves csw times the
    // difference of that moment across, which does not return when the two edges leave from
    // unequal levels and acts as a leak at the toggle rate that shrinks toward full scale
    I(integrator) <+ ddt(cint * V(integrator) + 0.25 * (q_rise + q_fall) * steer) - current + idac * steer
                     + gout * V(integrator) + 0.5 * csw * V(integrator) * ddt(steer) * tanh(V(state) / 0.05);

    I(outp, vss) <+ (V(outp, vss) - 0.5 * V(vdd, vss) * (1.0 + steer)) / rout;
    I(outn, vss) <+ (V(outn, vss) - 0.5 * V(vdd, vss) * (1.0 - steer)) / rout;
end

endmodule
