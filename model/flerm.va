`include "constants.vams"
`include "disciplines.vams"

module flerm_model(rfp, rfn, lo, lob, xp, xn, sump, sumn, outp, outn);
    inout rfp, rfn, lo, lob, xp, xn, sump, sumn, outp, outn;
    electrical rfp, rfn, lo, lob, xp, xn, sump, sumn, outp, outn;
    electrical gp, gn, dp, dn, ap, an, y;

    parameter real cin = 30e-12 from (0:inf);
    parameter real rg = 20e3 from (0:inf);
    parameter real cg = 0 from [0:inf);
    parameter real g1 = 8e-3;
    parameter real g3 = -0.05;
    parameter real go1 = 1e-3;
    parameter real go3 = 0;
    parameter real g21 = 0;
    parameter real g12 = 0;
    parameter real gcm = 1e-3 from [0:inf);
    parameter real cd = 2e-12 from [0:inf);
    parameter real cc = 59e-12 from (0:inf);
    parameter real cx = 0.5e-12 from [0:inf);
    parameter real ron = 20 from (0:inf);
    parameter real vlo = 0.15 from (0:inf);
    parameter real aux = 1 from [0:1];
    parameter real cb = 25e-12 from (0:inf);
    parameter real rf = 700 from (0:inf);
    parameter real cf = 5.7e-12 from [0:inf);
    parameter real rs = 1e12 from (0:inf);
    parameter real a0 = 300 from (0:inf);
    parameter real fp = 1e6 from (0:inf);
    parameter real vos = 0;
    parameter real headroom = 1e3 from (0:inf);
    parameter real knee = 4 from [1:inf);

    // keeps dp/dn, xp/xn and ap/an from floating at DC
    localparam real gleak = 1e-9;
    localparam real rout = 1;

    real vg, vd, vcm, s, ga, gb, vin, drive, swing, vod;

    analog begin
        // input coupling and gate bias
        I(rfp, gp) <+ cin * ddt(V(rfp, gp));
        I(rfn, gn) <+ cin * ddt(V(rfn, gn));
        I(gp) <+ V(gp) / rg + cg * ddt(V(gp));
        I(gn) <+ V(gn) / rg + cg * ddt(V(gn));

        // gm stage
        vg = V(gp, gn);
        vd = V(dp, dn);
        I(dp, dn) <+ g1 * vg + g3 * vg * vg * vg + go1 * vd + go3 * vd * vd * vd
            + g21 * vg * vg * vd + g12 * vg * vd * vd;

        // drains
        vcm = (V(dp) + V(dn)) / 2;
        I(dp) <+ gcm * vcm + gleak * V(dp) + cd * ddt(V(dp));
        I(dn) <+ gcm * vcm + gleak * V(dn) + cd * ddt(V(dn));
        I(dp, xp) <+ cc * ddt(V(dp, xp));
        I(dn, xn) <+ cc * ddt(V(dn, xn));
        I(xp) <+ gleak * V(xp) + cx * ddt(V(xp));
        I(xn) <+ gleak * V(xn) + cx * ddt(V(xn));

        // commutation
        s = tanh(V(lo, lob) / vlo);
        ga = (1 + s) / (2 * ron);
        gb = (1 - s) / (2 * ron);

        // main quad
        I(xp, sump) <+ ga * V(xp, sump);
        I(xn, sumn) <+ ga * V(xn, sumn);
        I(xp, sumn) <+ gb * V(xp, sumn);
        I(xn, sump) <+ gb * V(xn, sump);

        // auxiliary quad, LO and LOB swapped
        I(xp, ap) <+ aux * gb * V(xp, ap);
        I(xn, an) <+ aux * gb * V(xn, an);
        I(xp, an) <+ aux * ga * V(xp, an);
        I(xn, ap) <+ aux * ga * V(xn, ap);
        I(ap) <+ gleak * V(ap);
        I(an) <+ gleak * V(an);
        I(ap, sump) <+ cb * ddt(V(ap, sump));
        I(an, sumn) <+ cb * ddt(V(an, sumn));

        // tia op-amp, one pole
        vin = V(sump, sumn) - vos;
        I(y) <+ V(y) - vin + ddt(V(y)) / (2 * `M_PI * fp);
        drive = -a0 * V(y);

        // class-ab output limit
        // a 1 uV floor under the swing keeps the derivative of pow finite at zero drive
        swing = sqrt(drive * drive + 1e-12);
        vod = drive / pow(1 + pow(swing / headroom, knee), 1 / knee);
        I(outp) <+ (V(outp) - vod / 2) / rout;
        I(outn) <+ (V(outn) + vod / 2) / rout;

        // feedback and summing node sinks
        I(outp, sump) <+ V(outp, sump) / rf + cf * ddt(V(outp, sump));
        I(outn, sumn) <+ V(outn, sumn) / rf + cf * ddt(V(outn, sumn));
        I(sump) <+ V(sump) / rs;
        I(sumn) <+ V(sumn) / rs;
    end
endmodule
