// Phase-domain oscillator and feedback divider

`include "disciplines.vams"
`include "constants.vams"

// The oscillator's excess phase over n times fref is integrated, and fb is
// a smooth square wave of the divided phase. Edges come from a tanh of a
// sine so that the model stays continuous in time.
module phase_osc(vctrl, fb, phase, vss);
    inout vctrl, fb, phase, vss;
    electrical vctrl, fb, phase, vss;

    parameter real f0 = 4.0e9 from (0:inf);        // Hz at vc0
    parameter real kvco = 120e6;                   // Hz/V
    parameter real vc0 = 0.9;                      // V
    parameter integer n = 32 from [1:inf);
    parameter real fref = 125e6 from (0:inf);      // Hz, sets the phase origin
    parameter real vhigh = 1.6 from (0:inf);       // V, fb high level
    parameter real tedge = 60e-12 from (0:inf);    // s, fb 20 to 80% edge
    parameter real rout = 50 from (0:inf);         // ohm, fb source resistance
    parameter real cin = 10e-15 from [0:inf);      // F, vctrl input capacitance
    parameter real phi0 = 0;                       // rad at fb, initial phase
    parameter real tdiv = 0;                       // s, divider delay

    real freq, theta, psi, sharpness;

    analog begin
        // Control input
        I(vctrl, vss) <+ cin * ddt(V(vctrl, vss));

        // Oscillator frequency and its excess phase in radians
        freq = f0 + kvco * (V(vctrl, vss) - vc0);
        theta = idt(`M_TWO_PI * (freq - n * fref), 0);

        // Divided phase, less the divider delay
        psi = `M_TWO_PI * fref * $abstime + theta / n + phi0 - `M_TWO_PI * fref * tdiv;

        // Feedback edge, rising where psi crosses a multiple of 2 pi
        sharpness = 2.0 * atanh(0.6) / (`M_TWO_PI * fref * tedge);
        I(fb, vss) <+ (V(fb, vss) - 0.5 * vhigh * (1.0 + tanh(sharpness * sin(psi)))) / rout;

        // Excess phase of fb in radians, positive when fb leads
        V(phase, vss) <+ theta / n + phi0 - `M_TWO_PI * fref * tdiv;
    end
endmodule
