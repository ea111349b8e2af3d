`include "constants.vams"
`include "disciplines.vams"

module noomix(rf, lo, ifp, ifn);
    inout rf, lo, ifp, ifn;
    electrical rf, lo, ifp, ifn;
    electrical p, n, vn, il;

    // rf port
    parameter real gin = 20m from (0:inf);
    parameter real cin = 0 from [0:inf);
    parameter real lin = 0 from [0:inf);

    // gm path, soft knee ahead of a rapp limiter
    parameter real gm = 50m from (0:inf);
    parameter real isat = 3m from (0:inf);
    parameter real smooth = 2 from (0:inf);
    parameter real isoft = 1 from (0:inf);

    // quad, steered by the lo at its bases
    parameter real rlo = 50 from (0:inf);
    parameter real alo = 2 from (0:inf);
    parameter real kq = 1 from (0:inf);

    // if load and followers
    parameter real rl = 400 from (0:inf);
    parameter real cl = 2p from [0:inf);
    parameter real af = 1;
    parameter real rout = 30 from (0:inf);
    parameter real vdc = 1.4;

    // input-referred noise, V^2/Hz at the port
    parameter real vn2 = 0 from [0:inf);

    real drive, soft, ratio, irf, iif;

    analog begin
        I(rf) <+ gin * V(rf) + cin * ddt(V(rf));

        // inductive part of the input, its current carried on il as a voltage
        if (lin > 0) begin
            I(il) <+ lin * ddt(V(il)) - V(rf);
            I(rf) <+ V(il);
        end else
            I(il) <+ V(il);

        I(lo) <+ V(lo) / rlo;

        I(vn) <+ V(vn) + white_noise(vn2, "input");

        drive = gm * (V(rf) + V(vn));
        soft = drive / sqrt(1 + pow(drive / isoft, 2));

        // above the knee the power law is taken of isat / |soft|, so that a hard knee cannot overflow
        ratio = abs(soft) / isat;
        if (ratio <= 1)
            irf = soft / pow(1 + pow(ratio, 2 * smooth), 1 / (2 * smooth));
        else
            irf = soft / ratio / pow(1 + pow(ratio, -2 * smooth), 1 / (2 * smooth));
        iif = kq * irf * tanh(alo * V(lo) / (2 * $vt));

        I(p) <+ V(p) / rl + cl * ddt(V(p)) - iif / 2;
        I(n) <+ V(n) / rl + cl * ddt(V(n)) + iif / 2;

        I(ifp) <+ (V(ifp) - vdc - af * V(p)) / rout;
        I(ifn) <+ (V(ifn) - vdc - af * V(n)) / rout;
    end
endmodule
