`include "disciplines.vams"
`include "constants.vams"

module frontend(vdd, vss, rfp, rfn, ibias, lo0, lo90, lo180, lo270, bbip, bbin, bbqp, bbqn, en, gain_low,
        trim0, trim1, trim2, trim3, trim4, trim5);
    inout vdd, vss, rfp, rfn, ibias, lo0, lo90, lo180, lo270, bbip, bbin, bbqp, bbqn, en, gain_low;
    inout trim0, trim1, trim2, trim3, trim4, trim5;
    electrical vdd, vss, rfp, rfn, ibias, lo0, lo90, lo180, lo270, bbip, bbin, bbqp, bbqn, en, gain_low;
    electrical trim0, trim1, trim2, trim3, trim4, trim5;
    electrical xp, xn, yp, yn, dp, dn, mp, mn, g0, g90, g180, g270;
    electrical s0, s90, s180, s270;
    branch (xp, yp) input_p;
    branch (xn, yn) input_n;
    branch (dp, vdd) coil_p;
    branch (dn, vdd) coil_n;

    // input match, a series resonator to vss on each side
    parameter real rin = 50 from (0:inf);
    parameter real lin = 1n from (0:inf);
    parameter real cin = 1p from (0:inf);

    // lna, port voltage to tank current, with its third-order term
    parameter real gm = 50m from (0:inf);
    parameter real a3 = 0;

    // tank on each side to vdd, coupling, quad node and its bias
    parameter real rt = 200 from (0:inf);
    parameter real rt_low = 20 from (0:inf);
    parameter real lt = 1n from (0:inf);
    parameter real ct = 1p from (0:inf);
    parameter real cc = 4p from (0:inf);
    parameter real cq = 0 from [0:inf);
    parameter real rb = 5k from (0:inf);
    parameter real vcm = 0.3;
    parameter real rbleed = 1M from (0:inf);

    // switches, ekv channel with pinch-off voltage (vg - vt0) / n; m widens the
    // weak to strong inversion step beyond the thermal voltage
    parameter real beta = 10m from (0:inf);
    parameter real vt0 = 0.4;
    parameter real n = 1.3 from (0:inf);
    parameter real m = 1 from (0:inf);

    // lo drive, gate levels, port threshold and edge time constant
    parameter real vhigh = 1.2;
    parameter real vlow = 0;
    parameter real vth = 0;
    parameter real vstep = 10m from (0:inf);
    parameter real tau = 10p from (0:inf);
    parameter real rlo = 10k from (0:inf);
    parameter real rref = 5k from (0:inf);

    // i/q phase trim, delay of a port per code
    parameter real code_delay = 0 from [0:inf);

    real vin, ilna, ut, charge, awake, low, bias;
    real code, shift;
    real vp0, vp90, vp180, vp270;

    analog function real channel;
        input x, ut;
        real x, ut, z;
        begin
            z = x / (2 * ut);
            if (z > 40)
                channel = z * z;
            else
                channel = ln(1 + exp(z)) * ln(1 + exp(z));
        end
    endfunction

    analog function real gate;
        input v, vhigh, vlow, vth, vstep;
        real v, vhigh, vlow, vth, vstep;
        begin
            gate = vlow + (vhigh - vlow) * (1 + tanh((v - vth) / (2 * vstep))) / 2;
        end
    endfunction

    analog begin
        ut = m * $vt;
        charge = 2 * n * beta * ut * ut;

        // mode pins, static levels against half the supply
        awake = gate(V(en, vss), 1, 0, V(vdd, vss) / 2, vstep);
        low = gate(V(gain_low, vss), 1, 0, V(vdd, vss) / 2, vstep);
        bias = awake * vcm;

        // trim code, static levels against half the supply
        code = gate(V(trim0, vss), 1, 0, V(vdd, vss) / 2, vstep)
            + 2 * gate(V(trim1, vss), 1, 0, V(vdd, vss) / 2, vstep)
            + 4 * gate(V(trim2, vss), 1, 0, V(vdd, vss) / 2, vstep)
            + 8 * gate(V(trim3, vss), 1, 0, V(vdd, vss) / 2, vstep)
            + 16 * gate(V(trim4, vss), 1, 0, V(vdd, vss) / 2, vstep)
            + 32 * gate(V(trim5, vss), 1, 0, V(vdd, vss) / 2, vstep);

        // input match
        I(rfp, xp) <+ V(rfp, xp) / rin;
        V(input_p) <+ lin * ddt(I(input_p));
        I(yp, vss) <+ cin * ddt(V(yp, vss));
        I(rfn, xn) <+ V(rfn, xn) / rin;
        V(input_n) <+ lin * ddt(I(input_n));
        I(yn, vss) <+ cin * ddt(V(yn, vss));

        // lna into the tank
        vin = V(rfp, rfn);
        ilna = awake * gm * (vin + a3 * vin * vin * vin);
        I(vss, dp) <+ ilna;
        I(vss, dn) <+ -ilna;

        // tank
        V(coil_p) <+ lt * ddt(I(coil_p));
        V(coil_n) <+ lt * ddt(I(coil_n));
        I(dp, vdd) <+ V(dp, vdd) / rt + ct * ddt(V(dp, vdd));
        I(dn, vdd) <+ V(dn, vdd) / rt + ct * ddt(V(dn, vdd));

        // low-gain shunt across the tank, which brings each side to rt_low
        I(dp, dn) <+ low * V(dp, dn) * (1 / rt_low - 1 / rt) / 2;

        // coupling and quad nodes
        I(dp, mp) <+ cc * ddt(V(dp, mp));
        I(dn, mn) <+ cc * ddt(V(dn, mn));
        I(mp, vss) <+ (V(mp, vss) - bias) / rb + cq * ddt(V(mp, vss));
        I(mn, vss) <+ (V(mn, vss) - bias) / rb + cq * ddt(V(mn, vss));

        // The q bank loads its ports with code units and the i bank its ports with
        // 64 - code, so each port's delay moves by code_delay a code, the q ports'
        // up and the i ports' down. The model shifts each port from the centre
        // code, as the port less the shift times its slope, held on s. This is
        // exact while the threshold crossing stays on the port's edge.
        shift = code_delay * (code - 32);
        I(s0, vss) <+ V(s0, vss) + shift * ddt(V(lo0, vss));
        I(s90, vss) <+ V(s90, vss) - shift * ddt(V(lo90, vss));
        I(s180, vss) <+ V(s180, vss) + shift * ddt(V(lo180, vss));
        I(s270, vss) <+ V(s270, vss) - shift * ddt(V(lo270, vss));

        // lo drive, each gate follows its shifted port with one time constant and
        // is held at vss in sleep
        I(lo0, vss) <+ V(lo0, vss) / rlo;
        I(lo90, vss) <+ V(lo90, vss) / rlo;
        I(lo180, vss) <+ V(lo180, vss) / rlo;
        I(lo270, vss) <+ V(lo270, vss) / rlo;
        I(g0, vss) <+ V(g0, vss) - awake * gate(V(lo0, vss) - V(s0, vss), vhigh, vlow, vth, vstep) + tau * ddt(V(g0, vss));
        I(g90, vss) <+ V(g90, vss) - awake * gate(V(lo90, vss) - V(s90, vss), vhigh, vlow, vth, vstep) + tau * ddt(V(g90, vss));
        I(g180, vss) <+ V(g180, vss) - awake * gate(V(lo180, vss) - V(s180, vss), vhigh, vlow, vth, vstep) + tau * ddt(V(g180, vss));
        I(g270, vss) <+ V(g270, vss) - awake * gate(V(lo270, vss) - V(s270, vss), vhigh, vlow, vth, vstep) + tau * ddt(V(g270, vss));

        // quads, channel current from each end's inversion
        vp0 = (V(g0, vss) - vt0) / n;
        vp90 = (V(g90, vss) - vt0) / n;
        vp180 = (V(g180, vss) - vt0) / n;
        vp270 = (V(g270, vss) - vt0) / n;
        I(mp, bbip) <+ charge * (channel(vp0 - V(bbip, vss), ut) - channel(vp0 - V(mp, vss), ut));
        I(mn, bbin) <+ charge * (channel(vp0 - V(bbin, vss), ut) - channel(vp0 - V(mn, vss), ut));
        I(mp, bbin) <+ charge * (channel(vp180 - V(bbin, vss), ut) - channel(vp180 - V(mp, vss), ut));
        I(mn, bbip) <+ charge * (channel(vp180 - V(bbip, vss), ut) - channel(vp180 - V(mn, vss), ut));
        I(mp, bbqp) <+ charge * (channel(vp90 - V(bbqp, vss), ut) - channel(vp90 - V(mp, vss), ut));
        I(mn, bbqn) <+ charge * (channel(vp90 - V(bbqn, vss), ut) - channel(vp90 - V(mn, vss), ut));
        I(mp, bbqn) <+ charge * (channel(vp270 - V(bbqn, vss), ut) - channel(vp270 - V(mp, vss), ut));
        I(mn, bbqp) <+ charge * (channel(vp270 - V(bbqp, vss), ut) - channel(vp270 - V(mn, vss), ut));

        // baseband bleeds and the reference input
        I(bbip, vss) <+ (V(bbip, vss) - bias) / rbleed;
        I(bbin, vss) <+ (V(bbin, vss) - bias) / rbleed;
        I(bbqp, vss) <+ (V(bbqp, vss) - bias) / rbleed;
        I(bbqn, vss) <+ (V(bbqn, vss) - bias) / rbleed;
        I(ibias, vss) <+ V(ibias, vss) / rref;
    end
endmodule
