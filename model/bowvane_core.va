// fitted model of the bowvane macro without its two coils: reference, bias and rf core
`include "disciplines.vams"
`include "constants.vams"

module bowvane_core(VDD, VSS, PD, GS, RFIN, TANK, RFOUT);
inout VDD, VSS, PD, GS, RFIN, TANK, RFOUT;
electrical VDD, VSS, PD, GS, RFIN, TANK, RFOUT;
electrical rfi, g1, d1, g2, d2, s4, ba, bm, biased, awake, en;

// supply and wake
parameter real idd = 6.8e-3 from [0:inf);
parameter real id1 = 3.0e-3 from [0:inf);
parameter real ilow = 0.5e-3 from [0:inf);
parameter real ipd = 0.3e-6 from [0:inf);
parameter real tau_wake = 0.13e-6 from (0:inf);
parameter real pin_width = 0.05 from (0:inf);
parameter real vd1 = 1.2;

// input stage
parameter real c1 = 3.2e-12;
parameter real gin = 0, cin = 0;
parameter real ggs = 0, cgs = 0.4e-12;
parameter real cgd = 0.1e-12;
parameter real gm1 = 40e-3, cm1 = 0;
parameter real gd1 = 0, cd1 = 0;
parameter real gr1 = 1 / 220.0, cr1 = 0;
parameter real gt = 0, ct = 0;
parameter real cc = 0.8e-12;

// gain stage
parameter real gg2 = 0, cg2 = 0;
parameter real cgd2 = 0;
parameter real gm2 = 20e-3, cm2 = 0;
parameter real gd2 = 0, cd2 = 0;

// follower and output
parameter real gm4 = 25e-3, cm4 = 0;
parameter real gs4 = 0, cs4 = 0;
parameter real ilim = 2e-3 from (0:inf);
parameter real co = 3.2e-12;

// the same elements with the amplifier off
parameter real ggs_off = 0, cgs_off = 0.1e-12, cgd_off = 0.1e-12;
parameter real gd1_off = 0, cd1_off = 0;
parameter real gg2_off = 0, cg2_off = 0, cgd2_off = 0;
parameter real gd2_off = 0, cd2_off = 0;
parameter real cgs4_off = 0, gs4_off = 0, cs4_off = 0;

// m1's channel on the gate's peaks with the amplifier off
parameter real beta_off = 0 from [0:inf);
parameter real cch_off = 0 from [0:inf);
parameter real vth_off = 0.5;
parameter real vk_off = 0.06 from (0:inf);
parameter real n_off = 1.3 from (0:inf);
parameter real vq_off = 0.5;
parameter real vkq_off = 0.1 from (0:inf);

// bypass: cb, series switch, middle node, series switch, and the change of each port's shunt;
// the series switches' saturation voltage sets its compression
parameter real cb = 0.4e-12;
parameter real gba = 0, cba = 0;
parameter real gsw1 = 0.1, csw1 = 0;
parameter real gbm = 0, cbm = 0;
parameter real gsw2 = 0.1, csw2 = 0;
parameter real vsat_sw = 1e3 from (0:inf);
parameter real gbi = 0, cbi = 0;
parameter real gbo = 0, cbo = 0;
parameter real gleak = 1e-9 from (0:inf);

// noise at RFIN, referred to 290 K
parameter real rn = 20 from [0:inf);
parameter real gu = 0 from [0:inf);
parameter real gcor = 0, ccor = 0;

real on, step, low, a, vn, u, forward, reverse, drop1, drop2;
real ggs_a, cgs_a, cgd_a, gd1_a, cd1_a, gg2_a, cg2_a, cgd2_a, gd2_a, cd2_a, gs4_a, cs4_a;

analog begin
    // pins: pd overrides gs
    on = 0.5 * (1 - tanh((V(PD, VSS) - 0.5 * V(VDD, VSS)) / pin_width));
    step = 0.5 * (1 + tanh((V(GS, VSS) - 0.5 * V(VDD, VSS)) / pin_width));
    low = on * step;

    // first-order wake of the bias after pd falls, and of the amplifier after pd or gs falls
    I(biased, VSS) <+ V(biased, VSS) - on;
    I(biased, VSS) <+ ddt(tau_wake * V(biased, VSS));
    I(awake, VSS) <+ V(awake, VSS) - (on - low);
    I(awake, VSS) <+ ddt(tau_wake * V(awake, VSS));
    a = V(awake, VSS);
    I(VDD, VSS) <+ ipd + (ilow - ipd) * V(biased, VSS) + (idd - id1 - ilow) * a;

    // each element of a device that turns off goes from its off value to its value in high gain
    ggs_a = ggs_off + (ggs - ggs_off) * a;
    cgs_a = cgs_off + (cgs - cgs_off) * a;
    cgd_a = cgd_off + (cgd - cgd_off) * a;
    gd1_a = gd1_off + (gd1 - gd1_off) * a;
    cd1_a = cd1_off + (cd1 - cd1_off) * a;
    gg2_a = gg2_off + (gg2 - gg2_off) * a;
    cg2_a = cg2_off + (cg2 - cg2_off) * a;
    cgd2_a = cgd2_off + (cgd2 - cgd2_off) * a;
    gd2_a = gd2_off + (gd2 - gd2_off) * a;
    cd2_a = cd2_off + (cd2 - cd2_off) * a;
    gs4_a = gs4_off + (gs4 - gs4_off) * a;
    cs4_a = cs4_off + (cs4 - cs4_off) * a;

    // input noise: en in series, then the uncorrelated and correlated shunt currents; the
    // amplifier's own, so it goes with the amplifier
    I(en, VSS) <+ V(en, VSS);
    I(en, VSS) <+ white_noise(1.0, "en");
    vn = a * sqrt(4 * `P_K * 290.0 * rn) * V(en, VSS);
    V(RFIN, rfi) <+ vn;
    I(rfi, VSS) <+ white_noise(4 * `P_K * 290.0 * gu * a * a, "in");
    I(rfi, VSS) <+ gcor * vn + ddt(ccor * vn);

    // dc block and pad-side plate
    I(rfi, g1) <+ ddt(c1 * V(rfi, g1));
    I(rfi, VSS) <+ gin * V(rfi, VSS) + ddt(cin * V(rfi, VSS));

    // m1: gate, feedback and drain, about its operating point; off, its drain rests at the supply
    I(g1, VSS) <+ ggs_a * V(g1, VSS) + ddt(cgs_a * V(g1, VSS));
    I(g1, d1) <+ ddt(cgd_a * V(g1, d1));
    I(d1, VSS) <+ a * (id1 + gm1 * V(g1, VSS)) + ddt(a * cm1 * V(g1, VSS));
    I(d1, VSS) <+ gd1_a * (V(d1, VSS) - vd1 * a - V(VDD, VSS) * (1 - a)) + ddt(cd1_a * V(d1, VSS));
    I(d1, TANK) <+ gr1 * V(d1, TANK) + ddt(cr1 * V(d1, TANK));
    I(TANK, VSS) <+ gt * (V(TANK, VSS) - V(VDD, VSS)) + ddt(ct * V(TANK, VSS));
    I(d1, g2) <+ ddt(cc * V(d1, g2));

    // m1 off: its gate at VSS turns the channel on at the peaks; forward and reverse square laws
    // joined smoothly through weak inversion, so the current falls as the peaks pull d1 down, and
    // a gate charge that rises more gently, from depletion into inversion
    forward = ln(1 + exp((V(g1, VSS) - vth_off) / vk_off));
    reverse = ln(1 + exp((V(g1, VSS) - vth_off - n_off * V(d1, VSS)) / vk_off));
    I(d1, VSS) <+ (1 - a) * beta_off * 0.5 * vk_off * vk_off * (forward * forward - reverse * reverse);
    I(g1, VSS) <+ ddt((1 - a) * cch_off * vkq_off * ln(1 + exp((V(g1, VSS) - vq_off) / vkq_off)));

    // m2 with its pmos load
    I(g2, VSS) <+ gg2_a * V(g2, VSS) + ddt(cg2_a * V(g2, VSS));
    I(g2, d2) <+ ddt(cgd2_a * V(g2, d2));
    I(d2, VSS) <+ a * gm2 * V(g2, VSS) + ddt(a * cm2 * V(g2, VSS));
    I(d2, VSS) <+ gd2_a * V(d2, VSS) + ddt(cd2_a * V(d2, VSS));

    // follower: its current swings at most ilim either way; its gate is in cd2 and cm4, and
    // is a plain capacitance to s4 when off
    u = V(d2, s4);
    I(s4, VSS) <+ -a * ilim * tanh(gm4 * u / ilim) - ddt(a * cm4 * u);
    I(d2, s4) <+ ddt((1 - a) * cgs4_off * u);
    I(s4, VSS) <+ gs4_a * V(s4, VSS) + ddt(cs4_a * V(s4, VSS));
    I(s4, RFOUT) <+ ddt(co * V(s4, RFOUT));

    // bypass, joined in low gain; the switches' diffusions leak to VSS in either state. a series
    // switch loses conductance with the drop across it, as in velocity saturation: the bypass's
    // own compression. the kink of abs at zero drop leaves the conductance continuous
    drop1 = V(ba, bm);
    drop2 = V(bm, RFOUT);
    I(RFIN, ba) <+ ddt(low * cb * V(RFIN, ba));
    I(ba, VSS) <+ low * gba * V(ba, VSS) + ddt(low * cba * V(ba, VSS)) + gleak * V(ba, VSS);
    I(ba, bm) <+ low * gsw1 * drop1 / (1 + abs(drop1) / vsat_sw) + ddt(low * csw1 * drop1);
    I(bm, VSS) <+ low * gbm * V(bm, VSS) + ddt(low * cbm * V(bm, VSS)) + gleak * V(bm, VSS);
    I(bm, RFOUT) <+ low * gsw2 * drop2 / (1 + abs(drop2) / vsat_sw) + ddt(low * csw2 * drop2);
    I(RFIN, VSS) <+ low * gbi * V(RFIN, VSS) + ddt(low * cbi * V(RFIN, VSS));
    I(RFOUT, VSS) <+ low * gbo * V(RFOUT, VSS) + ddt(low * cbo * V(RFOUT, VSS));
end
endmodule
