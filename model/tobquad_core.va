// Behavioural model of tobquad_core: two cross-coupled tanks, their pairs, tails, varactors, bank and S2 networks.

`include "constants.vams"
`include "disciplines.vams"

// Charge of the varactors' channels, which returns through vtune, with
// u = vd - (1 + kbody) vtune
`define VARACTOR_CHARGE(u) ( \
    cv0 * (u) \
    + a0 * step_charge(u, ustep, wstep) \
    + a1 * step_charge(u, ustep + dustep, wstep) \
    + a2 * step_charge(u, ustep + 2 * dustep, wstep) \
    + a3 * step_charge(u, ustep + 3 * dustep, wstep) \
    + a4 * step_charge(u, ustep + 4 * dustep, wstep) \
    + a5 * step_charge(u, ustep + 5 * dustep, wstep) \
    + a6 * step_charge(u, ustep + 6 * dustep, wstep) \
    + a7 * step_charge(u, ustep + 7 * dustep, wstep) \
    + a8 * step_charge(u, ustep + 8 * dustep, wstep) \
    + a9 * step_charge(u, ustep + 9 * dustep, wstep) \
    + a10 * step_charge(u, ustep + 10 * dustep, wstep) \
    + a11 * step_charge(u, ustep + 11 * dustep, wstep) \
    )

// Charge of the rest of a drain node, which returns to vss, less its constant
// part cd0, which sits behind the node's series loss
`define DRAIN_CHARGE(vd, u) ( \
    0.5 * cd1 * ((vd) - vd0) * ((vd) - vd0) \
    + b0 * step_charge(u, ustep, wstep) \
    + b1 * step_charge(u, ustep + dustep, wstep) \
    + b2 * step_charge(u, ustep + 2 * dustep, wstep) \
    + b3 * step_charge(u, ustep + 3 * dustep, wstep) \
    + b4 * step_charge(u, ustep + 4 * dustep, wstep) \
    + b5 * step_charge(u, ustep + 5 * dustep, wstep) \
    + b6 * step_charge(u, ustep + 6 * dustep, wstep) \
    + b7 * step_charge(u, ustep + 7 * dustep, wstep) \
    + b8 * step_charge(u, ustep + 8 * dustep, wstep) \
    + b9 * step_charge(u, ustep + 9 * dustep, wstep) \
    + b10 * step_charge(u, ustep + 10 * dustep, wstep) \
    + b11 * step_charge(u, ustep + 11 * dustep, wstep) \
    + e0 * step_charge(vd, vstep, wdrain) \
    + e1 * step_charge(vd, vstep + dvstep, wdrain) \
    + e2 * step_charge(vd, vstep + 2 * dvstep, wdrain) \
    + e3 * step_charge(vd, vstep + 3 * dvstep, wdrain) \
    + e4 * step_charge(vd, vstep + 4 * dvstep, wdrain) \
    + e5 * step_charge(vd, vstep + 5 * dvstep, wdrain) \
    + e6 * step_charge(vd, vstep + 6 * dvstep, wdrain) \
    + e7 * step_charge(vd, vstep + 7 * dvstep, wdrain))

module tobquad_core(di_p, di_n, dq_p, dq_n, gi_p, gi_n, gq_p, gq_n, si_p, si_n, sq_p, sq_n,
                    ti, tq, nb_core, en, vtune, sw, swb, vss, band);
    inout di_p, di_n, dq_p, dq_n, gi_p, gi_n, gq_p, gq_n, si_p, si_n, sq_p, sq_n;
    inout ti, tq, nb_core, en, vtune, sw, swb, vss, band;
    electrical di_p, di_n, dq_p, dq_n, gi_p, gi_n, gq_p, gq_n, si_p, si_n, sq_p, sq_n;
    electrical ti, tq, nb_core, en, vtune, sw, swb, vss, band;
    electrical xi_p, xi_n, xq_p, xq_n, bi, bq;
    electrical vi_p, vi_n, vq_p, vq_n;               // varactor gates, behind their series loss
    electrical ri_p, ri_n, rq_p, rq_n;               // cd0 of each drain node, behind rloss
    electrical hi_p, hi_n, hq_p, hq_n;               // the bank's side to ground

    // TAIL
    parameter real itail = 2.5e-3 from (0:inf);      // each tail, at its operating point
    parameter real lambda_tail = 0 from [0:inf);     // 1/V, about vtail0
    parameter real vtail0 = 0.65;
    parameter real vsat_tail = 0.1 from (0:inf);     // knee of the tail's compliance
    parameter real ctail = 0.2e-12 from [0:inf);
    parameter real ven = 0.6;                        // en threshold

    // PAIR CURRENT
    // Each device on its own: the S2 winding and the MIM keep the two sources
    // apart, so neither device's current follows the other's gate. EKV's
    // charge-based law in the terminal voltages against the bulk: the normalised
    // inversion charges at the source and drain ends follow
    // (vg - vt0 + dibl - nb vx) / n = U_T (2 q + ln q), so the current is odd in
    // vds, n is the gate's slope and nb - 1 the body effect's share of gm. The
    // barrier lowering sigma flattens out over vdibl, velocity saturation keeps
    // each end at least ksat of the other's charge, and theta and ecl soften the
    // current for mobility and velocity saturation.
    parameter real beta = 0.03 from (0:inf);         // A/V^2
    parameter real vt0 = 0.45;
    parameter real n = 1.3 from [1:inf);
    parameter real nb = 1.2 from [1:inf);            // body factor
    parameter real sigma = 0 from [0:inf);           // drain-induced barrier lowering
    parameter real vdibl = 0.4 from (0:inf);
    parameter real ksat = 0 from [0:1);
    parameter real theta = 0 from [0:inf);           // 1/V
    parameter real ecl = 0 from [0:inf);             // 1/V
    parameter real lambda = 0 from [0:inf);

    // PAIR CHARGE
    // Ward-Dutton partition of the channel between the same inversion charges as
    // the current, cch the gate's in strong inversion; the overlaps have a slope
    // against their own voltage, and the rest is linear.
    parameter real cch = 300e-15 from [0:inf);
    parameter real cgdo = 80e-15 from [0:inf);
    parameter real cgso = 80e-15 from [0:inf);
    parameter real kgdo = 0;                         // F/V, overlap against vgd
    parameter real kgso = 0;                         // F/V, overlap against vgs
    parameter real cgb = 10e-15 from [0:inf);
    parameter real cds = 0 from [0:inf);

    // DRAIN NODE
    // The varactors' channels, whose charge returns through vtune, and the rest of
    // the node, which returns to vss. Each is a constant and tanh steps in the
    // varactors' gate-to-channel voltage u, whose threshold rises with vtune by body
    // effect (kbody); the rest adds a slope and eight steps in vd for the pair's drain.
    parameter real cv0 = 0;
    parameter real a0 = 0, a1 = 0, a2 = 0, a3 = 0, a4 = 0, a5 = 0;
    parameter real a6 = 0, a7 = 0, a8 = 0, a9 = 0, a10 = 0, a11 = 0;
    parameter real cd0 = 600e-15 from [0:inf);
    parameter real cd1 = 0;                          // F/V
    parameter real vd0 = 1.2;
    parameter real kbody = 0;
    parameter real wstep = 0.1 from (0:inf);
    parameter real ustep = -0.3;                     // first step in u
    parameter real dustep = 0.1 from (0:inf);
    parameter real b0 = 0, b1 = 0, b2 = 0, b3 = 0, b4 = 0, b5 = 0;
    parameter real b6 = 0, b7 = 0, b8 = 0, b9 = 0, b10 = 0, b11 = 0;
    parameter real ct0 = 0, ct1 = 0, ct2 = 0;        // vtune's own, beyond the channels
    parameter real wdrain = 0.15 from (0:inf);
    parameter real vstep = 0.6;                      // first step in vd
    parameter real dvstep = 0.15 from (0:inf);
    parameter real e0 = 0, e1 = 0, e2 = 0, e3 = 0, e4 = 0, e5 = 0, e6 = 0, e7 = 0;

    // ACROSS THE DRAINS AND THE BANK
    // cx holds the fixed MIM, the wiring and the bank with its switch off. With
    // band low (bank on) the bank adds cbank_on through its switch, rbank_on.
    parameter real cx = 180e-15 from [0:inf);
    parameter real cbank_on = 90e-15 from [0:inf);
    parameter real rbank_on = 10 from (0:inf);
    parameter real cbank_gnd = 20e-15 from [0:inf);  // per drain, bank on
    parameter real rbank_gnd = 5 from (0:inf);       // in series with cbank_gnd
    parameter real vband = 0.6;

    // GATE AND SOURCE NETWORK
    parameter real cg0 = 10e-15 from [0:inf);        // gate wiring to ground
    parameter real rs = 9.2 from (0:inf);            // rsil at each S2 end
    parameter real cxs = 0.7e-12 from [0:inf);       // MIM across the sources
    parameter real cs0 = 50e-15 from [0:inf);        // source wiring to ground

    // CROSS COUPLING OF THE WIRING
    parameter real cdg_x = 0 from [0:inf);           // drain to the other gate
    parameter real cds_x = 0 from [0:inf);           // drain to the other source
    parameter real cgs_x = 0 from [0:inf);           // gate to the other source
    parameter real cgg_x = 0 from [0:inf);           // gate to gate

    // TANK LOSS
    // Series resistances behind the drain node's capacitances, so the loss rises as
    // the square of frequency as on the transistors: the varactors' own (gate and
    // channel), a quadratic in vtune, and one behind cd0 for the rest of the node.
    // The bank's are rbank_on and rbank_gnd.
    parameter real rv0 = 0.3, rv1 = 0, rv2 = 0;
    parameter real rloss = 0.1 from (0:inf);

    real on_en, on_bank, cbank_across, rvar, tune, ut;

    analog function real softplus;
        input x;
        real x;
        softplus = max(x, 0) + ln(1 + exp(-abs(x)));
    endfunction

    analog function real lncosh;
        input x;
        real x;
        lncosh = abs(x) + ln(1 + exp(-2 * abs(x))) - ln(2);
    endfunction

    // q with 2 q + ln q = x, by a fixed count of Newton steps on ln q from
    // ln(1 + exp(x / 2)); below x = -30 that start underflows and x itself is used
    analog function real inversion_charge;
        input x;
        real x;
        real y;
        integer step;
        begin
            y = (x < -30) ? x : ln(softplus(x / 2));
            for (step = 0; step < 5; step = step + 1)
                y = y - (2 * exp(y) + y - x) / (2 * exp(y) + 1);
            inversion_charge = exp(y);
        end
    endfunction

    // Inversion charge at the source end (select 0) or the drain end (select 1)
    analog function real end_charge;
        input select, vg, vd, vs, ut, vt0, n, nb, sigma, vdibl;
        integer select;
        real vg, vd, vs, ut, vt0, n, nb, sigma, vdibl;
        real vds, dibl, gate;
        begin
            vds = sqrt((vd - vs) * (vd - vs) + 1e-6);
            dibl = sigma * vdibl * ln(1 + vds / vdibl);
            gate = vg - vt0 + dibl;
            end_charge = inversion_charge((gate - nb * ((select == 0) ? vs : vd)) / (n * ut));
        end
    endfunction

    // Drain current of one device of a pair, voltages against the bulk
    analog function real pair_current;
        input vg, vd, vs, ut, beta, vt0, n, nb, sigma, vdibl, ksat, theta, ecl, lambda;
        real vg, vd, vs, ut, beta, vt0, n, nb, sigma, vdibl, ksat, theta, ecl, lambda;
        real qf, qr, forward, reverse, spec;
        begin
            qf = end_charge(0, vg, vd, vs, ut, vt0, n, nb, sigma, vdibl);
            qr = end_charge(1, vg, vd, vs, ut, vt0, n, nb, sigma, vdibl);
            forward = sqrt(qf * qf + (ksat * qr) * (ksat * qr));
            reverse = sqrt(qr * qr + (ksat * qf) * (ksat * qf));
            spec = 2 * n * beta * ut * ut;
            pair_current = spec * ((forward * forward + forward) - (reverse * reverse + reverse))
                / (1 + theta * ut * (forward + reverse)
                   + ecl * sqrt(4 * ut * ut * (forward - reverse) * (forward - reverse) + 1e-6))
                * (1 + lambda * sqrt((vd - vs) * (vd - vs) + 1e-6));
        end
    endfunction

    // Channel charge of one device, voltages against the bulk: select 0 for the
    // gate, 1 for the drain, 2 for the source
    analog function real pair_charge;
        input select, vg, vd, vs, ut, cch, vt0, n, nb, sigma, vdibl;
        integer select;
        real vg, vd, vs, ut, cch, vt0, n, nb, sigma, vdibl;
        real xf, xr, total, qi, qd, qs;
        begin
            xf = end_charge(0, vg, vd, vs, ut, vt0, n, nb, sigma, vdibl) + 0.5;
            xr = end_charge(1, vg, vd, vs, ut, vt0, n, nb, sigma, vdibl) + 0.5;
            total = xf + xr;
            qi = 1 - 4.0 / 3.0 * (xf * xf + xf * xr + xr * xr) / total;
            qd = 0.5 - 4.0 / 15.0 * (3 * xr * xr * xr + 6 * xr * xr * xf + 4 * xr * xf * xf
                                     + 2 * xf * xf * xf) / (total * total);
            qs = qi - qd;
            pair_charge = 2 * n * ut * cch * ((select == 0) ? -(qd + qs)
                                              : ((select == 1) ? qd : qs));
        end
    endfunction

    // Charge of one tanh step in capacitance, centred on centre
    analog function real step_charge;
        input x, centre, width;
        real x, centre, width;
        step_charge = 0.5 * (x + width * lncosh((x - centre) / width));
    endfunction

    analog begin
        ut = `P_K * $temperature / `P_Q;
        on_en = 0.5 * (1 + tanh((V(en, vss) - ven) / 0.03));
        on_bank = 0.5 * (1 - tanh((V(band, vss) - vband) / 0.03));
        tune = V(vtune, vss);
        rvar = max(rv0 + rv1 * tune + rv2 * tune * tune, 1e-3);

        // TAILS
        I(ti, vss) <+ on_en * itail * tanh(max(V(ti, vss), 0) / vsat_tail)
            * (1 + lambda_tail * (V(ti, vss) - vtail0));
        I(tq, vss) <+ on_en * itail * tanh(max(V(tq, vss), 0) / vsat_tail)
            * (1 + lambda_tail * (V(tq, vss) - vtail0));
        I(ti, vss) <+ ddt(ctail * V(ti, vss));
        I(tq, vss) <+ ddt(ctail * V(tq, vss));

        // PAIR I
        I(di_p, xi_p) <+ pair_current(V(gi_p, vss), V(di_p, vss), V(xi_p, vss),
                                      ut, beta, vt0, n, nb, sigma, vdibl, ksat, theta, ecl, lambda);
        I(di_n, xi_n) <+ pair_current(V(gi_n, vss), V(di_n, vss), V(xi_n, vss),
                                      ut, beta, vt0, n, nb, sigma, vdibl, ksat, theta, ecl, lambda);
        I(gi_p, xi_p) <+ ddt(pair_charge(0, V(gi_p, vss), V(di_p, vss), V(xi_p, vss),
                                       ut, cch, vt0, n, nb, sigma, vdibl));
        I(di_p, xi_p) <+ ddt(pair_charge(1, V(gi_p, vss), V(di_p, vss), V(xi_p, vss),
                                       ut, cch, vt0, n, nb, sigma, vdibl));
        I(gi_n, xi_n) <+ ddt(pair_charge(0, V(gi_n, vss), V(di_n, vss), V(xi_n, vss),
                                       ut, cch, vt0, n, nb, sigma, vdibl));
        I(di_n, xi_n) <+ ddt(pair_charge(1, V(gi_n, vss), V(di_n, vss), V(xi_n, vss),
                                       ut, cch, vt0, n, nb, sigma, vdibl));

        // PAIR Q
        I(dq_p, xq_p) <+ pair_current(V(gq_p, vss), V(dq_p, vss), V(xq_p, vss),
                                      ut, beta, vt0, n, nb, sigma, vdibl, ksat, theta, ecl, lambda);
        I(dq_n, xq_n) <+ pair_current(V(gq_n, vss), V(dq_n, vss), V(xq_n, vss),
                                      ut, beta, vt0, n, nb, sigma, vdibl, ksat, theta, ecl, lambda);
        I(gq_p, xq_p) <+ ddt(pair_charge(0, V(gq_p, vss), V(dq_p, vss), V(xq_p, vss),
                                       ut, cch, vt0, n, nb, sigma, vdibl));
        I(dq_p, xq_p) <+ ddt(pair_charge(1, V(gq_p, vss), V(dq_p, vss), V(xq_p, vss),
                                       ut, cch, vt0, n, nb, sigma, vdibl));
        I(gq_n, xq_n) <+ ddt(pair_charge(0, V(gq_n, vss), V(dq_n, vss), V(xq_n, vss),
                                       ut, cch, vt0, n, nb, sigma, vdibl));
        I(dq_n, xq_n) <+ ddt(pair_charge(1, V(gq_n, vss), V(dq_n, vss), V(xq_n, vss),
                                       ut, cch, vt0, n, nb, sigma, vdibl));

        // OVERLAP, JUNCTIONS, GATE WIRING
        I(gi_p, di_p) <+ ddt(cgdo * V(gi_p, di_p) + 0.5 * kgdo * V(gi_p, di_p) * V(gi_p, di_p));
        I(gi_n, di_n) <+ ddt(cgdo * V(gi_n, di_n) + 0.5 * kgdo * V(gi_n, di_n) * V(gi_n, di_n));
        I(gq_p, dq_p) <+ ddt(cgdo * V(gq_p, dq_p) + 0.5 * kgdo * V(gq_p, dq_p) * V(gq_p, dq_p));
        I(gq_n, dq_n) <+ ddt(cgdo * V(gq_n, dq_n) + 0.5 * kgdo * V(gq_n, dq_n) * V(gq_n, dq_n));
        I(gi_p, xi_p) <+ ddt(cgso * V(gi_p, xi_p) + 0.5 * kgso * V(gi_p, xi_p) * V(gi_p, xi_p));
        I(gi_n, xi_n) <+ ddt(cgso * V(gi_n, xi_n) + 0.5 * kgso * V(gi_n, xi_n) * V(gi_n, xi_n));
        I(gq_p, xq_p) <+ ddt(cgso * V(gq_p, xq_p) + 0.5 * kgso * V(gq_p, xq_p) * V(gq_p, xq_p));
        I(gq_n, xq_n) <+ ddt(cgso * V(gq_n, xq_n) + 0.5 * kgso * V(gq_n, xq_n) * V(gq_n, xq_n));
        I(di_p, xi_p) <+ ddt(cds * V(di_p, xi_p));
        I(di_n, xi_n) <+ ddt(cds * V(di_n, xi_n));
        I(dq_p, xq_p) <+ ddt(cds * V(dq_p, xq_p));
        I(dq_n, xq_n) <+ ddt(cds * V(dq_n, xq_n));
        I(gi_p, vss) <+ ddt((cgb + cg0) * V(gi_p, vss));
        I(gi_n, vss) <+ ddt((cgb + cg0) * V(gi_n, vss));
        I(gq_p, vss) <+ ddt((cgb + cg0) * V(gq_p, vss));
        I(gq_n, vss) <+ ddt((cgb + cg0) * V(gq_n, vss));

        // DRAIN NODES
        I(di_p, vi_p) <+ V(di_p, vi_p) / rvar;
        I(di_n, vi_n) <+ V(di_n, vi_n) / rvar;
        I(dq_p, vq_p) <+ V(dq_p, vq_p) / rvar;
        I(dq_n, vq_n) <+ V(dq_n, vq_n) / rvar;
        I(vi_p, vtune) <+ ddt(`VARACTOR_CHARGE(V(vi_p, vss) - (1 + kbody) * V(vtune, vss)));
        I(vi_n, vtune) <+ ddt(`VARACTOR_CHARGE(V(vi_n, vss) - (1 + kbody) * V(vtune, vss)));
        I(vq_p, vtune) <+ ddt(`VARACTOR_CHARGE(V(vq_p, vss) - (1 + kbody) * V(vtune, vss)));
        I(vq_n, vtune) <+ ddt(`VARACTOR_CHARGE(V(vq_n, vss) - (1 + kbody) * V(vtune, vss)));
        I(di_p, ri_p) <+ V(di_p, ri_p) / rloss;
        I(di_n, ri_n) <+ V(di_n, ri_n) / rloss;
        I(dq_p, rq_p) <+ V(dq_p, rq_p) / rloss;
        I(dq_n, rq_n) <+ V(dq_n, rq_n) / rloss;
        I(ri_p, vss) <+ ddt(cd0 * V(ri_p, vss));
        I(ri_n, vss) <+ ddt(cd0 * V(ri_n, vss));
        I(rq_p, vss) <+ ddt(cd0 * V(rq_p, vss));
        I(rq_n, vss) <+ ddt(cd0 * V(rq_n, vss));
        I(di_p, vss) <+ ddt(`DRAIN_CHARGE(V(di_p, vss), V(di_p, vss) - (1 + kbody) * V(vtune, vss)));
        I(di_n, vss) <+ ddt(`DRAIN_CHARGE(V(di_n, vss), V(di_n, vss) - (1 + kbody) * V(vtune, vss)));
        I(dq_p, vss) <+ ddt(`DRAIN_CHARGE(V(dq_p, vss), V(dq_p, vss) - (1 + kbody) * V(vtune, vss)));
        I(dq_n, vss) <+ ddt(`DRAIN_CHARGE(V(dq_n, vss), V(dq_n, vss) - (1 + kbody) * V(vtune, vss)));
        I(vtune, vss) <+ ddt(ct0 * tune + 0.5 * ct1 * tune * tune + ct2 * tune * tune * tune / 3);

        // ACROSS EACH TANK
        I(di_p, di_n) <+ ddt(cx * V(di_p, di_n));
        I(dq_p, dq_n) <+ ddt(cx * V(dq_p, dq_n));

        // RANGE BANK
        // The series MIM's charge follows the band pin, so its current stays a pure ddt
        cbank_across = on_bank * cbank_on + 1e-18;
        I(di_p, bi) <+ ddt(cbank_across * V(di_p, bi));
        I(bi, di_n) <+ V(bi, di_n) / rbank_on;
        I(dq_p, bq) <+ ddt(cbank_across * V(dq_p, bq));
        I(bq, dq_n) <+ V(bq, dq_n) / rbank_on;
        I(di_p, hi_p) <+ V(di_p, hi_p) / rbank_gnd;
        I(di_n, hi_n) <+ V(di_n, hi_n) / rbank_gnd;
        I(dq_p, hq_p) <+ V(dq_p, hq_p) / rbank_gnd;
        I(dq_n, hq_n) <+ V(dq_n, hq_n) / rbank_gnd;
        I(hi_p, vss) <+ ddt(on_bank * cbank_gnd * V(hi_p, vss));
        I(hi_n, vss) <+ ddt(on_bank * cbank_gnd * V(hi_n, vss));
        I(hq_p, vss) <+ ddt(on_bank * cbank_gnd * V(hq_p, vss));
        I(hq_n, vss) <+ ddt(on_bank * cbank_gnd * V(hq_n, vss));

        // S2 PHASE NETWORK
        I(si_p, xi_p) <+ V(si_p, xi_p) / rs;
        I(si_n, xi_n) <+ V(si_n, xi_n) / rs;
        I(sq_p, xq_p) <+ V(sq_p, xq_p) / rs;
        I(sq_n, xq_n) <+ V(sq_n, xq_n) / rs;
        I(xi_p, xi_n) <+ ddt(cxs * V(xi_p, xi_n));
        I(xq_p, xq_n) <+ ddt(cxs * V(xq_p, xq_n));
        I(xi_p, vss) <+ ddt(cs0 * V(xi_p, vss));
        I(xi_n, vss) <+ ddt(cs0 * V(xi_n, vss));
        I(xq_p, vss) <+ ddt(cs0 * V(xq_p, vss));
        I(xq_n, vss) <+ ddt(cs0 * V(xq_n, vss));

        // WIRING ACROSS THE PAIRS
        I(di_p, gi_n) <+ ddt(cdg_x * V(di_p, gi_n));
        I(di_n, gi_p) <+ ddt(cdg_x * V(di_n, gi_p));
        I(dq_p, gq_n) <+ ddt(cdg_x * V(dq_p, gq_n));
        I(dq_n, gq_p) <+ ddt(cdg_x * V(dq_n, gq_p));
        I(di_p, xi_n) <+ ddt(cds_x * V(di_p, xi_n));
        I(di_n, xi_p) <+ ddt(cds_x * V(di_n, xi_p));
        I(dq_p, xq_n) <+ ddt(cds_x * V(dq_p, xq_n));
        I(dq_n, xq_p) <+ ddt(cds_x * V(dq_n, xq_p));
        I(gi_p, xi_n) <+ ddt(cgs_x * V(gi_p, xi_n));
        I(gi_n, xi_p) <+ ddt(cgs_x * V(gi_n, xi_p));
        I(gq_p, xq_n) <+ ddt(cgs_x * V(gq_p, xq_n));
        I(gq_n, xq_p) <+ ddt(cgs_x * V(gq_n, xq_p));

        I(gi_p, gi_n) <+ ddt(cgg_x * V(gi_p, gi_n));
        I(gq_p, gq_n) <+ ddt(cgg_x * V(gq_p, gq_n));

        // UNUSED PINS
        // The bank follows band, never sw and swb, and the tail is set by itail
        I(sw, vss) <+ 1e-12 * V(sw, vss);
        I(swb, vss) <+ 1e-12 * V(swb, vss);
        I(nb_core, vss) <+ 1e-12 * V(nb_core, vss);
    end
endmodule
