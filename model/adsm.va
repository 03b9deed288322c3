`include "constants.vams"
`include "disciplines.vams"

module adsm(vdd, vss, inp, inn, outp, outn);
inout vdd, vss, inp, inn, outp, outn;
electrical vdd, vss, inp, inn, outp, outn;
electrical integrator, state, stage;

// transconductor
parameter real gm = 318e-9 from (0:inf);
parameter real a3 = 0.0;

// integrator, differential
parameter real cint = 3.5e-12 from (0:inf);

// dac
parameter real idac = 160e-9 from (0:inf);

// comparator
parameter real vh_rise = 0.1 from (0:inf);
parameter real vh_fall = 0.1 from (0:inf);
parameter real tau = 100e-9 from (0:inf);
parameter real gain = 2.0 from (1:inf);
parameter real tau_out = 100e-9 from (0:inf);
parameter real qkick = 0.0;

// outputs
parameter real rout = 1e3 from (0:inf);

real vin, current, margin, trip, scale, centre, drive, steer;

analog begin
    vin = V(inp, inn);
    current = gm * (vin - a3 * vin * vin * vin);

    // the low branch of s = tanh(gain s + w) folds at w = trip, so the input is scaled to put
    // that fold at +vh_rise and its mirror at -vh_fall
    margin = sqrt(1.0 - 1.0 / gain);
    trip = gain * margin - 0.5 * ln((1.0 + margin) / (1.0 - margin));
    scale = trip / (0.5 * (vh_rise + vh_fall));
    centre = 0.5 * (vh_rise - vh_fall);

    // a zero-input start would sit on the metastable point, so the state is nudged for the first 20 ns
    drive = scale * (V(integrator) - centre) + 0.5 * exp(-$abstime / 20e-9);
    steer = tanh(V(stage) / 0.05);

    I(state) <+ ddt(tau * V(state)) + V(state) - tanh(gain * V(state) + drive);
    I(stage) <+ ddt(tau_out * V(stage)) + V(stage) - tanh(V(state) / 0.05);

    // the kick moves qkick at each toggle, toward the opposite trip point
    I(integrator) <+ ddt(cint * V(integrator) + 0.5 * qkick * steer) - current + idac * steer + 1e-13 * V(integrator);

    I(outp, vss) <+ (V(outp, vss) - 0.5 * V(vdd, vss) * (1.0 + steer)) / rout;
    I(outn, vss) <+ (V(outn, vss) - 0.5 * V(vdd, vss) * (1.0 - steer)) / rout;
end

endmodule
