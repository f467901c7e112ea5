// livmix_bb: baseband-equivalent model of the livmix downconverter, one IF channel.
//
// Input: the RF generator's differential EMF translated to IF. An RF tone of peak EMF A at
// LO + f is an input tone of peak A at f (input: V(inp, inn), which draws no current); the
// output is the IF pair as the buffers drive it. With x = V(inp, inn):
//
//   u            = x + c3 x^3                 cubic term, input-referred (c3 < 0: compression)
//   tau dy/dt    = g0 u - y - e(t)            one IF pole fp = 1 / (2 pi tau), DC gain g0 (V/V)
//   V(outp)      = vocm + y / 2
//   V(outn)      = vocm - y / 2
//
// e(t) is white noise, shaped by the same pole, scaled so that the differential output
// density at fn is sn (V/sqrt(Hz)): S_e = sn^2 (1 + (fn / fp)^2).
//
// The single-tone conversion gain at f is g0 / sqrt(1 + (f / fp)^2); two equal tones of peak
// A give third-order products of (3/4) |c3| A^3 g0 |H|, so the input intercept of one tone is
// A_IP3 = sqrt(4 / (3 |c3|)) (peak EMF) and P_IP3 = A_IP3^2 / (8 x 100 ohm).
//
// Range: c3 is fitted from single tones of 20 and 60 mV EMF, and the model stands for the
// circuit up to about 60 mV of peak input. With c3 < 0 the cubic would turn back above
// x_m = 1 / sqrt(3 |c3|) (about 0.21 V at tt); the model holds u at its peak, (2/3) x_m, beyond,
// so that it saturates rather than folds back. Its saturated level is not the circuit's.
//
// The mode pin selects the narrow (V(mode) below vth) or the wide parameter set; it is a
// static setting here (the model has no mode-change transient). Parameters come from block
// simulations at one corner (benches/model_params.py); the defaults are placeholders of the
// right order (tt, narrow 18 dB), not a corner's figures.
// Continuous time only: no cross, timer, transition, idtmod or absdelay.

`include "constants.vams"
`include "disciplines.vams"

module livmix_bb(inp, inn, outp, outn, mode);
    inout inp, inn, outp, outn, mode;
    electrical inp, inn, outp, outn, mode;
    electrical y;

    parameter real g0_narrow = 8.0 from (0:inf);      // DC gain, narrow (V/V)
    parameter real fp_narrow = 3.0e6 from (0:inf);    // IF pole, narrow (Hz)
    parameter real c3_narrow = -3.0 from (-inf:inf);  // cubic term, narrow (1/V^2)
    parameter real sn_narrow = 2.0e-7 from [0:inf);   // output noise density at fn, narrow (V/sqrt(Hz))
    parameter real g0_wide = 4.0 from (0:inf);        // DC gain, wide (V/V)
    parameter real fp_wide = 12.0e6 from (0:inf);     // IF pole, wide (Hz)
    parameter real c3_wide = -3.0 from (-inf:inf);    // cubic term, wide (1/V^2)
    parameter real sn_wide = 2.0e-7 from [0:inf);     // output noise density at fn, wide (V/sqrt(Hz))
    parameter real fn = 1.0e6 from (0:inf);           // frequency at which sn is given (Hz)
    parameter real vocm = 0.9;                        // output common mode (V)
    parameter real vth = 0.9;                         // mode pin threshold (V)

    real x, u, xm, g0, fp, c3, sn, tau, se2;

    analog begin
        if (V(mode) > vth) begin
            g0 = g0_wide; fp = fp_wide; c3 = c3_wide; sn = sn_wide;
        end else begin
            g0 = g0_narrow; fp = fp_narrow; c3 = c3_narrow; sn = sn_narrow;
        end
        tau = 1.0 / (2.0 * `M_PI * fp);
        se2 = sn * sn * (1.0 + (fn / fp) * (fn / fp));

        x = V(inp, inn);
        u = x + c3 * x * x * x;
        if (c3 < 0.0) begin
            xm = 1.0 / sqrt(-3.0 * c3);
            if (x > xm)
                u = 2.0 * xm / 3.0;
            else if (x < -xm)
                u = -2.0 * xm / 3.0;
        end

        // Node y carries 1 S to ground: V(y) (1 + s tau) = g0 u - e.
        I(y) <+ V(y) - g0 * u;
        I(y) <+ ddt(tau * V(y));
        I(y) <+ white_noise(se2, "livmix_bb");

        V(outp) <+ vocm + 0.5 * V(y);
        V(outn) <+ vocm - 0.5 * V(y);
    end
endmodule
