// oroagc gain path

`include "disciplines.vams"
`include "constants.vams"

module oroagc(AVDD, AVSS, VINP, VINN, VOUTP, VOUTN, VCTL, VCREF);
    inout AVDD, AVSS;
    input VINP, VINN, VCTL;
    output VOUTP, VOUTN, VCREF;
    electrical AVDD, AVSS, VINP, VINN, VOUTP, VOUTN, VCTL, VCREF;

    // control zero and clamp
    parameter real vcref = 0.45 from (0:inf);
    parameter real rcref = 150e3 from (0:inf);
    parameter real gctl = 1.0 from (0:inf);
    parameter real vclamp = 0.3 from (0:inf);
    parameter real pclamp = 4.0 from [1:inf);

    // quad and kIQ sources
    parameter real iq = 2.5e-6 from (0:inf);
    parameter real vov = 0.2 from (0:inf);
    parameter real ka = 0.2 from [0:inf);
    parameter real kb = 0.2 from [0:inf);

    // triode divider
    parameter real rdiv = 84e3 from (0:inf);
    parameter real beta5 = 5e-4 from (0:inf);
    parameter real delta = 0.0;
    parameter real ratio = 0.36 from [0:0.5);

    // V-I converter
    parameter real rs = 35e3 from (0:inf);
    parameter real vos = 0.0;
    parameter real ilim = 13e-6 from (0:inf);
    parameter real plim = 8.0 from [1:inf);

    // gain core
    parameter real rl = 160e3 from (0:inf);
    parameter real n = 1.4 from (0:inf);
    parameter real nsqrt = 0.0;
    parameter real nlin = 0.0;
    parameter real lambda = 0.0 from [0:inf);
    parameter real cout = 0.2e-12 from [0:inf);

    real xr, x, u, i1, i2, ia, ib, qa, qb, vgen, ilin, itail;
    real scaled, neff, swing, ipos, ineg, gout, vdiff;

    analog begin
        // zero of the control
        I(VCREF, AVSS) <+ (V(VCREF, AVSS) - vcref) / rcref;

        // clamp the control about its zero
        xr = gctl * V(VCTL, VCREF);
        x = xr / pow(1.0 + pow(abs(xr) / vclamp, pclamp), 1.0 / pclamp);

        // quad branch currents, one branch off past |u| = 1
        u = x / vov;
        if (u >= 1.0) begin
            i1 = 0.0;
            i2 = 4.0 * iq * u;
        end else if (u <= -1.0) begin
            i1 = -4.0 * iq * u;
            i2 = 0.0;
        end else begin
            i1 = iq * (1.0 - u) * (1.0 - u);
            i2 = iq * (1.0 + u) * (1.0 + u);
        end
        ia = i1 + ka * iq;
        ib = i2 + kb * iq;

        // solve the triode divider for VGEN
        // beta5 [(R IA + delta) VGEN + (r - 1/2) VGEN^2] = IB, in the root that stays finite as r -> 1/2
        qb = beta5 * (rdiv * ia + delta);
        qa = beta5 * (ratio - 0.5);
        vgen = 2.0 * ib / (qb + sqrt(max(qb * qb + 4.0 * qa * ib, 1e-30)));

        // converter tail current and its limit
        ilin = max(2.0 * (vgen - vos) / rs, 0.0);
        itail = ilin / pow(1.0 + pow(ilin / ilim, plim), 1.0 / plim);

        // gain core, n rising with the tail current as the pair leaves weak inversion
        scaled = itail / 1e-6;
        neff = max(n + nsqrt * sqrt(scaled) + nlin * scaled, 0.3);
        swing = tanh(V(VINP, VINN) / (2.0 * neff * $vt));
        ipos = 0.5 * itail * (1.0 + swing);
        ineg = 0.5 * itail * (1.0 - swing);

        // output conductance of the pair, seen differentially through the common tail
        gout = lambda * 0.5 * itail;
        vdiff = V(VOUTP, VOUTN);
        I(AVDD, VOUTP) <+ ipos - 0.5 * gout * vdiff;
        I(AVDD, VOUTN) <+ ineg + 0.5 * gout * vdiff;

        // loads and the pair's own capacitance
        I(VOUTP, AVSS) <+ V(VOUTP, AVSS) / rl + cout * ddt(V(VOUTP, AVSS));
        I(VOUTN, AVSS) <+ V(VOUTN, AVSS) / rl + cout * ddt(V(VOUTN, AVSS));
    end
endmodule
