// tabwakelna behavioural model

`include "disciplines.vams"
`include "constants.vams"

module tabwakelna(rfin, rfout, vss);
    inout rfin, rfout, vss;
    electrical rfin, rfout, vss;
    electrical nl, nc, tank, lx, ns, sfo, sbt;
    real vg, vt;

    // Input: series R-L-C fitted to Zin
    parameter real rin = 50 from (0:inf);
    parameter real lin = 10n from (0:inf);
    parameter real cin = 0.5p from (0:inf);

    // Input-referred noise
    parameter real en = 0 from [0:inf);       // V/sqrt(Hz), in series with rin
    parameter real in = 0 from [0:inf);       // A/sqrt(Hz), across the input

    // Gm stage into the tank
    parameter real gm = 0.05 from (0:inf);
    parameter real gm3 = 0 from [0:inf);      // A/V^3
    parameter real imax = 5m from (0:inf);
    parameter real rt = 200 from (0:inf);
    parameter real lt = 3.5n from (0:inf);
    parameter real ct = 1.2p from (0:inf);

    // Follower, back-termination and DC block
    parameter real av = 0.8 from (0:inf);
    parameter real av3 = 0 from [0:inf);      // 1/V^2
    parameter real vmax = 0.5 from (0:inf);
    parameter real ro = 10 from (0:inf);
    parameter real rbt = 27 from (0:inf);
    parameter real cout = 8p from (0:inf);

    analog begin
        // Input network
        I(rfin, vss) <+ white_noise(in * in, "in");
        I(rfin, nl) <+ V(rfin, nl) / rin + white_noise(en * en / (rin * rin), "en");
        V(nl, nc) <+ lin * ddt(I(nl, nc));
        I(nc, vss) <+ cin * ddt(V(nc, vss));

        // Transconductance: i = (2 imax / pi) atan(pi (gm v + gm3 v^3) / (2 imax))
        // The cubic term under the arctangent limit sets the knee, so IIP3 and the
        // 1 dB point sit apart as in the transistors. The fit keeps gm3 small enough
        // that the net small-signal cubic stays compressive.
        vg = V(nc, vss);
        I(tank, vss) <+ 2 * imax / `M_PI * atan(`M_PI * (gm * vg + gm3 * vg * vg * vg) / (2 * imax));

        // Tank
        I(tank, vss) <+ V(tank, vss) / rt + ct * ddt(V(tank, vss));
        V(tank, lx) <+ lt * ddt(I(tank, lx));
        V(lx, vss) <+ 0;

        // Follower: v = (2 vmax / pi) atan(pi (av v + av3 v^3) / (2 vmax)), the same law
        vt = V(tank, vss);
        V(ns, vss) <+ 2 * vmax / `M_PI * atan(`M_PI * (av * vt + av3 * vt * vt * vt) / (2 * vmax));
        I(ns, sfo) <+ V(ns, sfo) / ro;

        // Output network
        I(sfo, sbt) <+ V(sfo, sbt) / rbt;
        I(sbt, rfout) <+ cout * ddt(V(sbt, rfout));
    end
endmodule
