// Banded phase-domain oscillator

`include "disciplines.vams"
`include "constants.vams"

// The codes arrive as logic levels from the controller's bridges. Each bit is
// read through a tanh so that a code change stays continuous in time, and the
// band frequency is interpolated between table entries while bits settle.
module benco_osc(vctrl, c3, c2, c1, c0, f2, f1, f0, b5, b4, b3, b2, b1, b0, fb, cnt_clk, phase, amp, vss);
    inout vctrl, c3, c2, c1, c0, f2, f1, f0, b5, b4, b3, b2, b1, b0, fb, cnt_clk, phase, amp, vss;
    electrical vctrl, c3, c2, c1, c0, f2, f1, f0, b5, b4, b3, b2, b1, b0, fb, cnt_clk, phase, amp, vss;

    // Band table at fine code 4 and vc0, Hz
    parameter real band0 = 4.45e9;
    parameter real band1 = 4.40e9;
    parameter real band2 = 4.34e9;
    parameter real band3 = 4.29e9;
    parameter real band4 = 4.23e9;
    parameter real band5 = 4.18e9;
    parameter real band6 = 4.12e9;
    parameter real band7 = 4.07e9;
    parameter real band8 = 4.01e9;
    parameter real band9 = 3.96e9;
    parameter real band10 = 3.90e9;
    parameter real band11 = 3.85e9;
    parameter real band12 = 3.79e9;
    parameter real band13 = 3.74e9;
    parameter real band14 = 3.68e9;
    parameter real band15 = 3.63e9;
    parameter real fine_step = -16e6;              // Hz per fine code
    parameter real kvco = 120e6;                   // Hz/V
    parameter real vc0 = 0.9;                      // V

    // Tank amplitude at bias codes 0, 16, 32, 48 and 63, V peak differential
    parameter real amp0 = 0;
    parameter real amp16 = 0.8;
    parameter real amp32 = 1.6;
    parameter real amp48 = 2.2;
    parameter real amp63 = 2.6;

    parameter integer n = 32 from [1:inf);
    parameter real fref = 125e6 from (0:inf);      // Hz, sets the phase origin
    parameter real vlogic = 1.8 from (0:inf);      // V, code bit high level
    parameter real vhigh = 1.6 from (0:inf);       // V, fb and cnt_clk high level
    parameter real tedge = 200e-12 from (0:inf);   // s, fb 20 to 80% edge
    parameter real rout = 50 from (0:inf);         // ohm, output source resistance
    parameter real cin = 50e-15 from [0:inf);      // F, vctrl input capacitance
    parameter real phi0 = 0;                       // rad at fb, initial phase
    parameter real tdiv = 0;                       // s, divider delay

    real coarse, fine, bias, slope, position, fraction, low, high;
    real freq, theta, psi, sharpness, level;
    integer index;

    analog begin
        // Control input
        I(vctrl, vss) <+ cin * ddt(V(vctrl, vss));

        // Read the codes
        slope = 20.0 / vlogic;
        coarse = 8 * 0.5 * (1 + tanh(slope * (V(c3, vss) - 0.5 * vlogic)))
               + 4 * 0.5 * (1 + tanh(slope * (V(c2, vss) - 0.5 * vlogic)))
               + 2 * 0.5 * (1 + tanh(slope * (V(c1, vss) - 0.5 * vlogic)))
               + 0.5 * (1 + tanh(slope * (V(c0, vss) - 0.5 * vlogic)));
        fine = 4 * 0.5 * (1 + tanh(slope * (V(f2, vss) - 0.5 * vlogic)))
             + 2 * 0.5 * (1 + tanh(slope * (V(f1, vss) - 0.5 * vlogic)))
             + 0.5 * (1 + tanh(slope * (V(f0, vss) - 0.5 * vlogic)));
        bias = 32 * 0.5 * (1 + tanh(slope * (V(b5, vss) - 0.5 * vlogic)))
             + 16 * 0.5 * (1 + tanh(slope * (V(b4, vss) - 0.5 * vlogic)))
             + 8 * 0.5 * (1 + tanh(slope * (V(b3, vss) - 0.5 * vlogic)))
             + 4 * 0.5 * (1 + tanh(slope * (V(b2, vss) - 0.5 * vlogic)))
             + 2 * 0.5 * (1 + tanh(slope * (V(b1, vss) - 0.5 * vlogic)))
             + 0.5 * (1 + tanh(slope * (V(b0, vss) - 0.5 * vlogic)));

        // Interpolate the band table
        position = min(max(coarse, 0.0), 15.0);
        index = floor(position);
        if (index > 14)
            index = 14;
        fraction = position - index;
        case (index)
            0: begin low = band0; high = band1; end
            1: begin low = band1; high = band2; end
            2: begin low = band2; high = band3; end
            3: begin low = band3; high = band4; end
            4: begin low = band4; high = band5; end
            5: begin low = band5; high = band6; end
            6: begin low = band6; high = band7; end
            7: begin low = band7; high = band8; end
            8: begin low = band8; high = band9; end
            9: begin low = band9; high = band10; end
            10: begin low = band10; high = band11; end
            11: begin low = band11; high = band12; end
            12: begin low = band12; high = band13; end
            13: begin low = band13; high = band14; end
            default: begin low = band14; high = band15; end
        endcase
        freq = low + fraction * (high - low) + fine_step * (fine - 4) + kvco * (V(vctrl, vss) - vc0);

        // Excess phase over n times fref, in radians
        theta = idt(`M_TWO_PI * (freq - n * fref), 0);
        psi = `M_TWO_PI * fref * $abstime + theta / n + phi0 - `M_TWO_PI * fref * tdiv;

        // Feedback and its half, smooth square waves of the divided phase
        sharpness = 2.0 * atanh(0.6) / (`M_TWO_PI * fref * tedge);
        I(fb, vss) <+ (V(fb, vss) - 0.5 * vhigh * (1.0 + tanh(sharpness * sin(psi)))) / rout;
        I(cnt_clk, vss) <+ (V(cnt_clk, vss) - 0.5 * vhigh * (1.0 + tanh(sharpness * sin(0.5 * psi)))) / rout;

        // Excess phase of fb, positive when fb leads the reference
        V(phase, vss) <+ theta / n + phi0 - `M_TWO_PI * fref * tdiv;

        // Tank amplitude, linear between the measured codes
        if (bias < 16)
            level = amp0 + (amp16 - amp0) * bias / 16;
        else if (bias < 32)
            level = amp16 + (amp32 - amp16) * (bias - 16) / 16;
        else if (bias < 48)
            level = amp32 + (amp48 - amp32) * (bias - 32) / 16;
        else
            level = amp48 + (amp63 - amp48) * (bias - 48) / 15;
        V(amp, vss) <+ level;
    end
endmodule
