`include "constants.vams"
`include "disciplines.vams"

module flerm_model(rfp, rfn, lo, lob, xp, xn, sump, sumn, outp, outn);
    inout rfp, rfn, lo, lob, xp, xn, sump, sumn, outp, outn;
    electrical rfp, rfn, lo, lob, xp, xn, sump, sumn, outp, outn;
    electrical gp, gn, dp, dn, ap, an, firstp, firstn, millerp, millern;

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
    parameter real gfirst = 12.5e-3 from (0:inf);
    parameter real rfirst = 2.4e3 from (0:inf);
    parameter real cfirst = 1.5e-12 from [0:inf);
    parameter real asecond = 19 from (0:inf);
    parameter real rsecond = 1.3e3 from (0:inf);
    parameter real rz = 1.1e3 from (0:inf);
    parameter real cz = 3.5e-12 from [0:inf);
    parameter real cmiller = 17.5e-12 from (0:inf);
    parameter real vos = 0;
    parameter real headroom = 1e3 from (0:inf);
    parameter real knee = 4 from [1:inf);

    // keeps dp/dn, xp/xn and ap/an from floating at DC
    localparam real gleak = 1e-9;
    localparam real rcommon = 1;

    real vg, vd, vcm, s, ga, gb, vin, drivep, driven, vodp, vodn, outcommon;

    analog function real limited;
        input drive, level, sharpness;
        real drive, level, sharpness, swing;
        begin
            // a 1 uV floor under the swing keeps the derivative of pow finite at zero drive
            swing = sqrt(drive * drive + 1e-12);
            limited = drive / pow(1 + pow(swing / level, sharpness), 1 / sharpness);
        end
    endfunction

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

        // tia first stage
        vin = V(sump, sumn) - vos;
        I(firstp) <+ -gfirst * vin / 2 + V(firstp) / rfirst + cfirst * ddt(V(firstp));
        I(firstn) <+ gfirst * vin / 2 + V(firstn) / rfirst + cfirst * ddt(V(firstn));

        // miller compensation, rz with cz across it, then cmiller to the output
        I(firstp, millerp) <+ V(firstp, millerp) / rz + cz * ddt(V(firstp, millerp));
        I(firstn, millern) <+ V(firstn, millern) / rz + cz * ddt(V(firstn, millern));
        I(millerp, outp) <+ cmiller * ddt(V(millerp, outp));
        I(millern, outn) <+ cmiller * ddt(V(millern, outn));

        // class-ab output stage, inverting, limited inside the miller loop
        drivep = asecond * V(firstp);
        driven = asecond * V(firstn);
        vodp = limited(drivep, headroom / 2, knee);
        vodn = limited(driven, headroom / 2, knee);
        I(outp) <+ (V(outp) + vodp) / rsecond;
        I(outn) <+ (V(outn) + vodn) / rsecond;

        // the common-mode loop holds the outputs' mean at zero
        outcommon = (V(outp) + V(outn)) / 2;
        I(outp) <+ outcommon / rcommon;
        I(outn) <+ outcommon / rcommon;

        // feedback and summing node sinks
        I(outp, sump) <+ V(outp, sump) / rf + cf * ddt(V(outp, sump));
        I(outn, sumn) <+ V(outn, sumn) / rf + cf * ddt(V(outn, sumn));
        I(sump) <+ V(sump) / rs;
        I(sumn) <+ V(sumn) / rs;
    end
endmodule
