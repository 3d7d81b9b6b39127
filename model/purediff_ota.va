// Behavioural model of the purediff-ota amplifier, continuous time only.

`include "constants.vams"
`include "disciplines.vams"

module purediff_ota_model(avdd, avss, inp, inn, outp, outn, vocm);
    inout avdd, avss, inp, inn, outp, outn, vocm;
    electrical avdd, avss, inp, inn, outp, outn, vocm;
    electrical noisy_in, folded;

    // SMALL SIGNAL
    parameter real gm = 1.6e-3 from (0:inf);          // input pair transconductance, S
    parameter real rout = 1.7e6 from (0:inf);         // output resistance of each side, Ohm
    parameter real cpar = 0.3e-12 from [0:inf);       // own capacitance of each output, F
    parameter real fp2 = 300e6 from (0:inf);          // second (folding node) pole, Hz

    // LARGE SIGNAL
    parameter real ilim = 70e-6 from (0:inf);         // current limit into each output, A
    parameter real vsat = 0.5 from [0:inf);           // output headroom to either rail, V
    parameter real gclamp = 1e-3 from (0:inf);        // slope of the output clamp beyond vsat, S
    parameter real vclamp = 0.025 from (0:inf);       // softness of the output clamp, V

    // COMMON MODE AND SUPPLY
    parameter real gmcm = 0.5e-3 from (0:inf);        // output common-mode transconductance, S
    parameter real idd = 0.55e-3 from [0:inf);        // supply current from avdd to avss, A

    // INPUT-REFERRED NOISE
    parameter real vnw = 6.5e-9 from [0:inf);         // white noise density, V/rtHz
    parameter real fcorner = 10e3 from [0:inf);       // flicker corner, Hz
    parameter real fexp = 1.0 from (0:inf);           // flicker exponent of the power density, 1

    // Internal nodes work in volts across a 1 kOhm reference resistor.
    localparam real rint = 1e3;                       // Ohm

    real vid, vfold, iside, vcm_out, icm, vtop, vbottom, xhigh, xlow, ihigh, ilow;

    analog begin
        // INPUT NOISE
        // A noise current into rint makes a voltage at noisy_in whose power density is
        // vnw^2 * (1 + (fcorner / f)^fexp).
        I(noisy_in) <+ V(noisy_in) / rint;
        I(noisy_in) <+ white_noise(vnw * vnw / (rint * rint), "white");
        I(noisy_in) <+ flicker_noise(vnw * vnw * pow(fcorner, fexp) / (rint * rint), fexp, "flicker");
        vid = V(inp, inn) + V(noisy_in);

        // SECOND POLE
        I(folded) <+ (V(folded) - vid) / rint;
        I(folded) <+ ddt(V(folded)) / (`M_TWO_PI * fp2 * rint);
        vfold = V(folded);

        // DIFFERENTIAL OUTPUT CURRENT
        // tanh saturates at ilim, so the slew rate is ilim / (cpar + load).
        iside = ilim * tanh(gm * vfold / (2.0 * ilim));
        I(outn, outp) <+ iside;
        I(outp, outn) <+ V(outp, outn) / (2.0 * rout);

        // OUTPUT COMMON MODE
        vcm_out = 0.5 * (V(outp, avss) + V(outn, avss));
        icm = gmcm * (V(vocm, avss) - vcm_out);
        I(avss, outp) <+ icm;
        I(avss, outn) <+ icm;

        // OUTPUT CAPACITANCE
        I(outp, avss) <+ ddt(cpar * V(outp, avss));
        I(outn, avss) <+ ddt(cpar * V(outn, avss));

        // OUTPUT CLAMPS
        // A soft diode towards each rail keeps an overdriven output inside the supply.
        vtop = V(avdd, avss) - vsat;
        vbottom = vsat;
        xhigh = (V(outp, avss) - vtop) / vclamp;
        xlow = (vbottom - V(outp, avss)) / vclamp;
        ihigh = gclamp * vclamp * ln(1.0 + limexp(xhigh));
        ilow = gclamp * vclamp * ln(1.0 + limexp(xlow));
        I(outp, avss) <+ ihigh - ilow;
        xhigh = (V(outn, avss) - vtop) / vclamp;
        xlow = (vbottom - V(outn, avss)) / vclamp;
        ihigh = gclamp * vclamp * ln(1.0 + limexp(xhigh));
        ilow = gclamp * vclamp * ln(1.0 + limexp(xlow));
        I(outn, avss) <+ ihigh - ilow;

        // SUPPLY
        I(avdd, avss) <+ idd;
    end
endmodule
