`include "constants.vams"
`include "disciplines.vams"

module sahla_ota(vdd, vss, ibias, vcm, inp, inn, outp, outn);
    inout vdd, vss, ibias, vcm, inp, inn, outp, outn;
    electrical vdd, vss, ibias, vcm, inp, inn, outp, outn;
    electrical first, second, common, lag, slow, noise;

    parameter real gain = 1e3 from (1:inf);             // open-loop differential gain, V/V
    parameter real pole1 = 5e3 from (0:inf);            // dominant pole, Hz
    parameter real pole2 = 20e6 from (0:inf);           // second pole, Hz
    parameter real slew_rate = 5e6 from (0:inf);        // differential output slew rate, V/s
    parameter real cubic = 0;                           // cubic term of the differential output, 1/V^2
    parameter real cubic_first = 0;                     // cubic term of the dominant pole's leak, 1/V^2
    parameter real headroom_high = 0.02;                // highest unloaded output below vdd, V
    parameter real headroom_low = 0.01;                 // lowest unloaded output above vss, V
    parameter real knee = 10e-3 from (0:inf);           // width of the clipping knee, V
    parameter real rout = 1e3 from (0:inf);             // output resistance of each side, Ohm
    parameter real cin = 0 from [0:inf);                // input capacitance of each side to vss, F
    parameter real cm_bandwidth = 3e6 from (0:inf);     // unity-gain frequency of the common-mode loop, Hz
    parameter real cm_pole = 1e9 from (0:inf);          // pole of the common-mode loop, Hz
    parameter real cm_zero = 1e12 exclude 0;            // common-mode loop's zero, Hz; negative in the right half-plane
    parameter real cm_doublet_zero = 1e6 from (0:inf);  // zero of the common-mode loop's doublet, Hz
    parameter real cm_doublet_pole = 1e6 from (0:inf);  // pole of the common-mode loop's doublet, Hz
    parameter real noise_white = 10e-9 from [0:inf);    // input-referred differential white noise, V/sqrt(Hz)
    parameter real noise_corner = 1e3 from [0:inf);     // corner of the input-referred 1/f noise, Hz
    parameter real rbias = 100e3 from (0:inf);          // ibias pin to vss, Ohm

    // the internal nodes carry volts, and these set only the size of their currents
    localparam real scale = 1e-12;
    localparam real gsecond = 1e-3;
    // the common-mode loop moves the outputs at most this far from vcm
    localparam real authority = 0.25;

    real gm, ilim, r1, span, drive, overdrive, held, excess, linear, differential, plus, minus, sensed;

    analog function real softplus;
        input x, width;
        real x, width;
        begin
            if (x > 0)
                softplus = x + width * ln(1 + exp(-x / width));
            else
                softplus = width * ln(1 + exp(x / width));
        end
    endfunction

    analog function real clip;
        input x, low, high, width;
        real x, low, high, width;
        begin
            clip = x - softplus(x - high, width) + softplus(low - x, width);
        end
    endfunction

    analog begin
        gm = `M_TWO_PI * pole1 * gain * scale;
        ilim = slew_rate * scale;
        r1 = gain / gm;
        span = V(vdd, vss) - headroom_high - headroom_low;

        // input-referred noise, a voltage in series with the inputs
        I(noise, vss) <+ V(noise, vss);
        I(noise, vss) <+ white_noise(noise_white * noise_white, "white");
        I(noise, vss) <+ flicker_noise(noise_white * noise_white * noise_corner, 1, "flicker");
        drive = V(inp, inn) + V(noise, vss);

        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));
        I(ibias, vss) <+ V(ibias, vss) / rbias;

        // limited transconductor into the dominant pole, whose leak carries a cubic term held within
        // the output span; the first stage saturates at three times the span, so that an overdriven
        // output sits well past its knee
        overdrive = V(first, vss) - clip(V(first, vss), -3 * span, 3 * span, knee);
        held = clip(V(first, vss), -span, span, knee);
        I(first, vss) <+ -ilim * tanh(gm * drive / ilim) + V(first, vss) / r1 + 1e3 * overdrive / r1;
        I(first, vss) <+ cubic_first * held * held * held / r1;
        I(first, vss) <+ scale * ddt(V(first, vss));

        // second pole
        I(second, vss) <+ gsecond * (V(second, vss) - V(first, vss));
        I(second, vss) <+ gsecond / (`M_TWO_PI * pole2) * ddt(V(second, vss));

        // the cubic term stops growing at the output span, so that it cannot fold the output back
        linear = clip(V(second, vss), -span, span, knee);
        differential = V(second, vss) - cubic * linear * linear * linear;

        // common-mode loop on the sensed outputs: an integrator with a zero, behind a pole and a
        // doublet; the leak to vcm only bounds its gain at dc
        sensed = (V(outp, vss) + V(outn, vss)) / 2;
        I(lag, vss) <+ scale * (V(lag, vss) - sensed + V(vcm, vss));
        I(lag, vss) <+ scale / (`M_TWO_PI * cm_pole) * ddt(V(lag, vss));
        I(slow, vss) <+ scale * (V(slow, vss) - V(lag, vss));
        I(slow, vss) <+ scale / (`M_TWO_PI * cm_doublet_pole) * ddt(V(slow, vss));
        I(slow, vss) <+ -scale / (`M_TWO_PI * cm_doublet_zero) * ddt(V(lag, vss));
        excess = V(common, vss)
            - clip(V(common, vss), V(vcm, vss) - authority, V(vcm, vss) + authority, knee);
        I(common, vss) <+ scale * ddt(V(common, vss));
        I(common, vss) <+ `M_TWO_PI * cm_bandwidth * scale * (V(slow, vss) + 1e3 * excess);
        I(common, vss) <+ cm_bandwidth / cm_zero * scale * ddt(V(slow, vss));
        I(common, vss) <+ 1e-3 * `M_TWO_PI * cm_bandwidth * scale * (V(common, vss) - V(vcm, vss));

        // each side clipped, behind its output resistance
        plus = clip(V(common, vss) + differential / 2, headroom_low, V(vdd, vss) - headroom_high, knee);
        minus = clip(V(common, vss) - differential / 2, headroom_low, V(vdd, vss) - headroom_high, knee);
        I(outp, vss) <+ (V(outp, vss) - plus) / rout;
        I(outn, vss) <+ (V(outn, vss) - minus) / rout;
    end
endmodule
