// Averaged detector and pump

`include "disciplines.vams"
`include "constants.vams"

// The tri-state detector and pump deliver icp times the phase error over
// 2 pi each reference cycle, averaged here over the cycle. The error is
// wrapped to one reference period, so a slip costs one cycle as in the
// circuit, but the detector's frequency-detecting extension is not modelled.
module benco_pump(vctrl, phase, cp_en, pe, vss);
    inout vctrl, phase, cp_en, pe, vss;
    electrical vctrl, phase, cp_en, pe, vss;

    parameter real icp_up = 200e-6 from [0:inf);   // A
    parameter real icp_dn = 200e-6 from [0:inf);   // A
    parameter real fref = 125e6 from (0:inf);      // Hz
    parameter real vlogic = 1.8 from (0:inf);      // V, cp_en high level
    parameter real vhigh = 1.6 from (0:inf);       // V, pe high level
    parameter real pe_width = 200e-12 from [0:inf);// s, error that raises pe
    parameter real pe_edge = 20e-12 from (0:inf);  // s, width of pe's transition
    parameter real rout = 50 from (0:inf);         // ohm, pe source resistance

    real error, delay, enable, current;

    analog begin
        // Wrap the feedback lag to one reference period
        error = -V(phase, vss);
        error = error - `M_TWO_PI * floor((error + `M_PI) / `M_TWO_PI);
        delay = error / (`M_TWO_PI * fref);

        // Pump current into vctrl, up for a lagging feedback
        enable = 0.5 * (1 + tanh(20.0 / vlogic * (V(cp_en, vss) - 0.5 * vlogic)));
        if (error > 0)
            current = icp_up * error / `M_TWO_PI;
        else
            current = icp_dn * error / `M_TWO_PI;
        I(vctrl, vss) <+ -enable * current;

        // Phase-error flag
        I(pe, vss) <+ (V(pe, vss) - 0.5 * vhigh * (1 + tanh((abs(delay) - pe_width) / pe_edge))) / rout;
    end
endmodule
