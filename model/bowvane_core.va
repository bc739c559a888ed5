// fitted model of the bowvane macro without its two coils: reference, bias and rf core
`include "disciplines.vams"
`include "constants.vams"

module bowvane_core(VDD, VSS, PD, RFIN, TANK, RFOUT);
inout VDD, VSS, PD, RFIN, TANK, RFOUT;
electrical VDD, VSS, PD, RFIN, TANK, RFOUT;
electrical rfi, g1, d1, g2, d2, s4, awake, en;

// supply and wake
parameter real idd = 6.8e-3 from [0:inf);
parameter real id1 = 3.0e-3 from [0:inf);
parameter real ipd = 0.3e-6 from [0:inf);
parameter real tau_wake = 0.13e-6 from (0:inf);
parameter real pd_width = 0.05 from (0:inf);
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

// noise at RFIN, referred to 290 K
parameter real rn = 20 from [0:inf);
parameter real gu = 0 from [0:inf);
parameter real gcor = 0, ccor = 0;

real on, u, vn;

analog begin
    // first-order wake after pd falls
    on = 0.5 * (1 - tanh((V(PD, VSS) - 0.5 * V(VDD, VSS)) / pd_width));
    I(awake, VSS) <+ V(awake, VSS) - on;
    I(awake, VSS) <+ ddt(tau_wake * V(awake, VSS));
    I(VDD, VSS) <+ ipd + (idd - id1 - ipd) * V(awake, VSS);

    // input noise: en in series, then the uncorrelated and correlated shunt currents
    I(en, VSS) <+ V(en, VSS);
    I(en, VSS) <+ white_noise(1.0, "en");
    vn = sqrt(4 * `P_K * 290.0 * rn) * V(en, VSS);
    V(RFIN, rfi) <+ vn;
    I(rfi, VSS) <+ white_noise(4 * `P_K * 290.0 * gu, "in");
    I(rfi, VSS) <+ gcor * vn + ddt(ccor * vn);

    // dc block and pad-side plate
    I(rfi, g1) <+ ddt(c1 * V(rfi, g1));
    I(rfi, VSS) <+ gin * V(rfi, VSS) + ddt(cin * V(rfi, VSS));

    // m1: gate, feedback and drain, about its operating point
    I(g1, VSS) <+ ggs * V(g1, VSS) + ddt(cgs * V(g1, VSS));
    I(g1, d1) <+ ddt(cgd * V(g1, d1));
    I(d1, VSS) <+ V(awake, VSS) * (id1 + gm1 * V(g1, VSS)) + ddt(cm1 * V(g1, VSS));
    I(d1, VSS) <+ gd1 * (V(d1, VSS) - vd1) + ddt(cd1 * V(d1, VSS));
    I(d1, TANK) <+ gr1 * V(d1, TANK) + ddt(cr1 * V(d1, TANK));
    I(TANK, VSS) <+ gt * (V(TANK, VSS) - V(VDD, VSS)) + ddt(ct * V(TANK, VSS));
    I(d1, g2) <+ ddt(cc * V(d1, g2));

    // m2 with its pmos load
    I(g2, VSS) <+ gg2 * V(g2, VSS) + ddt(cg2 * V(g2, VSS));
    I(g2, d2) <+ ddt(cgd2 * V(g2, d2));
    I(d2, VSS) <+ V(awake, VSS) * gm2 * V(g2, VSS) + ddt(cm2 * V(g2, VSS));
    I(d2, VSS) <+ gd2 * V(d2, VSS) + ddt(cd2 * V(d2, VSS));

    // follower: its current swings at most ilim either way; its gate is in cd2 and cm4
    u = V(d2, s4);
    I(s4, VSS) <+ -V(awake, VSS) * ilim * tanh(gm4 * u / ilim) - ddt(cm4 * u);
    I(s4, VSS) <+ gs4 * V(s4, VSS) + ddt(cs4 * V(s4, VSS));
    I(s4, RFOUT) <+ ddt(co * V(s4, RFOUT));
end
endmodule
