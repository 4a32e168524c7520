// flurx preamplifier, behavioural: two tanh transconductors with their loads, the termination and the trim DAC.
// Every load is written per side, so a stage's differential gain is its gm times one side's impedance.
// The parameters are fitted at each corner by flurx.model_fit, and the defaults are typical round numbers.
// The model is continuous-time only, because OpenVAF compiles nothing else correctly.

`include "constants.vams"
`include "disciplines.vams"

module preamp(inp, inn, outp, outn, d0, d1, d2, d3, d4, d5, search, pd, vdd, vss);
    inout inp, inn, outp, outn, vdd, vss;
    input d0, d1, d2, d3, d4, d5, search, pd;
    electrical inp, inn, outp, outn, d0, d1, d2, d3, d4, d5, search, pd, vdd, vss;
    electrical tap, midp, midn, branchp, branchn, lag;

    // termination and input
    parameter real rterm = 100 from (0:inf);
    parameter real ctap = 1p from [0:inf);
    parameter real cin = 20f from [0:inf);
    parameter real vos = 0;

    // stage1 and its active-inductor load, Rs + L in parallel with Rp and C
    parameter real gm1 = 18m from (0:inf);
    parameter real cgd1 = 90f from [0:inf);
    parameter real v1 = 0.2 from (0:inf);
    parameter real is1 = 0.7m from (0:inf);
    parameter real rs1 = 125 from (0:inf);
    parameter real l1 = 8n from (0:inf);
    parameter real rp1 = 160 from (0:inf);
    parameter real c1 = 550f from [0:inf);
    parameter real vmid = 0.75;

    // trim DAC
    parameter real unit = 11u from [0:inf);
    parameter real vsharp = 20m from (0:inf);

    // stage2, lead-lag on its input, R and C at its outputs
    parameter real gm2 = 22m from (0:inf);
    parameter real v2 = 0.3 from (0:inf);
    parameter real fz2 = 20G from (0:inf);
    parameter real fp2 = 20G from (0:inf);
    parameter real r2 = 160 from (0:inf);
    parameter real c2 = 225f from [0:inf);
    parameter real vocm = 0.8;

    // supply current, and the outputs' level in power-down
    parameter real idd = 8.7m from [0:inf);
    parameter real iddpd = 1u from [0:inf);
    parameter real vopd = 1.2;

    real vin, i1, code, idac, vlead, i2, half, awake, vout;

    analog function real level;
        input pin, supply, sharpness;
        real pin, supply, sharpness;
        level = 0.5 * (1 + tanh((pin - supply / 2) / sharpness));
    endfunction

    analog begin
        // power-down
        // pd scales the stages and the DAC and moves the outputs' level, so the
        // model wakes at once. Its wake-up time is only in the transistors' pd bench.
        awake = 1 - level(V(pd, vss), V(vdd, vss), vsharp);
        I(vdd, vss) <+ awake * idd + (1 - awake) * iddpd;

        // termination, centre tap held by ctap, kept in power-down
        I(inp, tap) <+ V(inp, tap) / (rterm / 2);
        I(inn, tap) <+ V(inn, tap) / (rterm / 2);
        I(tap, vss) <+ ctap * ddt(V(tap, vss));
        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));

        // stage1 pair, with its gate-drain capacitance from each input to the opposite output
        vin = V(inp, inn) + vos;
        i1 = awake * gm1 * v1 * tanh(vin / v1);
        I(inp, midn) <+ cgd1 * ddt(V(inp, midn));
        I(inn, midp) <+ cgd1 * ddt(V(inn, midp));

        // trim DAC: units sunk from midn less those sunk from midp
        code = level(V(d0, vss), V(vdd, vss), vsharp)
             + 2 * level(V(d1, vss), V(vdd, vss), vsharp)
             + 4 * level(V(d2, vss), V(vdd, vss), vsharp)
             + 8 * level(V(d3, vss), V(vdd, vss), vsharp)
             + 16 * level(V(d4, vss), V(vdd, vss), vsharp)
             + 32 * level(V(d5, vss), V(vdd, vss), vsharp);
        // The half unit always sinks from one side: from midn while search is
        // low, from midp while it is high, so search moves the output down by one unit.
        half = 0.5 - level(V(search, vss), V(vdd, vss), vsharp);
        idac = awake * unit * (2 * code - 63 + half);

        I(vss, midp) <+ (i1 + idac) / 2;
        I(vss, midn) <+ -(i1 + idac) / 2;

        // stage1 load, each side about vmid. Rs is the inductor device's 1/gm,
        // and its current saturates at is1, which gives the load's expansion.
        I(midp, vss) <+ (V(midp, vss) - vmid) / rp1 + c1 * ddt(V(midp, vss));
        I(midn, vss) <+ (V(midn, vss) - vmid) / rp1 + c1 * ddt(V(midn, vss));
        I(midp, branchp) <+ is1 * tanh(V(midp, branchp) / (is1 * rs1));
        I(midn, branchn) <+ is1 * tanh(V(midn, branchn) / (is1 * rs1));
        V(branchp, vss) <+ vmid + l1 * ddt(I(branchp, vss));
        V(branchn, vss) <+ vmid + l1 * ddt(I(branchn, vss));

        // stage2 input: lead-lag (1 + s/wz) / (1 + s/wp). Node lag holds a one-pole
        // lag of midp - midn, written as a current balance through 1 S.
        I(lag, vss) <+ V(lag, vss) - V(midp, midn) + ddt(V(lag, vss)) / (`M_TWO_PI * fp2);
        vlead = (fp2 / fz2) * V(midp, midn) + (1 - fp2 / fz2) * V(lag, vss);
        i2 = awake * gm2 * v2 * tanh(vlead / v2);

        // stage2 loads, each side about vocm, or vopd in power-down
        vout = awake * vocm + (1 - awake) * vopd;
        I(outp, vss) <+ (V(outp, vss) - vout) / r2 + c2 * ddt(V(outp, vss));
        I(outn, vss) <+ (V(outn, vss) - vout) / r2 + c2 * ddt(V(outn, vss));
        I(vss, outp) <+ i2 / 2;
        I(vss, outn) <+ -i2 / 2;
    end
endmodule
