// readout: the drive-axis pick-off as equations, event-free, for OpenVAF.
// Each stage is the circuit's own loop: each ota a single pole,
// a(s) = a0 / (1 + s a0 / (2 pi gbw)), each pseudo-resistor a resistor at
// its operating point. Signals are differential around vcm; the charge
// comes in through the user's own sense capacitors at inp and inn.
//
//   csa    -s q / vcsa = (s cf + 1/rpr_csa)(1 + 1/a) + s ct / a,
//          ct = cs + cpad + cpar_csa
//   hpf    -s cin vcsa / h = (s cf2 + 1/rpr_hpf)(1 + 1/a) + s (cin + cpar_hpf) / a,
//          cin = ratio_hpf cf2
//   tap    t = h - a3 h^3
//   buffer b = gain_buf t s / (s + 2 pi fc_buf)
//   integ  -b / sine = 1/a + s r_int c_int (1 + 1/a) + s^2 r_int^2 c_int c_mid / 4
//                      + servo_lead + servo_g / (1 + s servo_ts)
//   comp   clk = vdd (1 + tanh((u - voff_cmp) / w_cmp)) / 2, u the sine
//          through a high-pass at fc_cmp and a lag of td_cmp

`include "constants.vams"
`include "disciplines.vams"

module readout(vdd, vss, iref, inp, inn, tapp, tapn, sinp, sinn, clk);
    inout vdd, vss, iref, inp, inn, tapp, tapn, sinp, sinn, clk;
    electrical vdd, vss, iref, inp, inn, tapp, tapn, sinp, sinn, clk;
    electrical csap, csan, gp, gn, hp, hn, bp, bn, mp, mn, ip, in;
    electrical acsa, ahpf, bleed, aint, sense, hold, lead;

    // supply and reference
    parameter real vcm_share = 0.44 from (0:1);       // output common mode over the supply
    parameter real idd = 15u from [0:inf);            // supply current, A
    parameter real r_iref = 500k from (0:inf);        // iref pin to vss, ohm

    // charge amplifier
    parameter real cf = 1p from (0:inf);              // feedback capacitor, F
    parameter real rpr_csa = 20G from (0:inf);        // feedback pseudo-resistor, ohm
    parameter real cpar_csa = 0.5p from [0:inf);      // ota input and wiring to vss, F
    parameter real a0_csa = 1e4 from (0:inf);         // ota dc gain
    parameter real gbw_csa = 3e6 from (0:inf);        // ota gain-bandwidth in its loop, Hz

    // high-pass gain stage
    parameter real cf2 = 0.5p from (0:inf);           // feedback capacitor, F (sets the scale)
    parameter real ratio_hpf = 2 from (0:inf);        // cin over cf2
    parameter real rpr_hpf = 20G from (0:inf);        // feedback pseudo-resistor, ohm
    parameter real cpar_hpf = 0.5p from [0:inf);      // virtual ground to vss, F
    parameter real a0_hpf = 1e4 from (0:inf);
    parameter real gbw_hpf = 3e6 from (0:inf);

    // third harmonic at the tap
    parameter real a3 = 0 from (-inf:inf);            // cubic term, 1/V^2 of the differential tap

    // integrator's input buffer
    parameter real gain_buf = 1 from (0:inf);         // capacitor ratio in its loop
    parameter real fc_buf = 1 from (0:inf);           // its bleed's high-pass corner, Hz

    // integrator and its dc servo
    parameter real r_int = 5.3M from (0:inf);         // input resistor, ohm
    parameter real c_mid = 0.4p from [0:inf);         // r's midpoint to vss: trim and spread, F
    parameter real c_int = 5p from (0:inf);           // integrating capacitor, F
    parameter real a0_int = 1e4 from (0:inf);
    parameter real gbw_int = 2e6 from (0:inf);
    parameter real servo_g = 2 from (0:inf);          // servo's gain gm2 r through its sense
    parameter real servo_ts = 25m from (0:inf);       // the sense's time constant, s
    parameter real servo_lead = 0.06 from [0:inf);    // the share around the sense, g a

    // clock comparator
    parameter real fc_cmp = 15 from (0:inf);          // input high-pass corner, Hz
    parameter real td_cmp = 0.1u from [0:inf);        // lag of the stages, s
    parameter real voff_cmp = 0 from (-inf:inf);      // input offset, V
    parameter real w_cmp = 1m from (0:inf);           // tanh width, V

    real vdd_v, vcm, h, t, b, vo, u;

    analog begin
        vdd_v = V(vdd, vss);
        vcm = vcm_share * vdd_v;

        // supply and reference
        I(vdd, vss) <+ idd;
        I(iref, vss) <+ V(iref, vss) / r_iref;

        // csa: cf and its pseudo-resistor across the ota, the ota's input capacitance
        I(inp, csap) <+ ddt(cf * V(inp, csap)) + V(inp, csap) / rpr_csa;
        I(inn, csan) <+ ddt(cf * V(inn, csan)) + V(inn, csan) / rpr_csa;
        I(inp, vss) <+ ddt(cpar_csa * V(inp, vss));
        I(inn, vss) <+ ddt(cpar_csa * V(inn, vss));

        // csa ota: V(acsa) = -a(s) (vinp - vinn), in a node of unit conductance
        I(acsa) <+ V(acsa) / a0_csa + ddt(V(acsa)) / (`M_TWO_PI * gbw_csa) + V(inp, inn);
        V(csap, vss) <+ vcm + 0.5 * V(acsa);
        V(csan, vss) <+ vcm - 0.5 * V(acsa);

        // hpf: cin in, cf2 and its pseudo-resistor across the ota
        I(csap, gp) <+ ddt(ratio_hpf * cf2 * V(csap, gp));
        I(csan, gn) <+ ddt(ratio_hpf * cf2 * V(csan, gn));
        I(gp, hp) <+ ddt(cf2 * V(gp, hp)) + V(gp, hp) / rpr_hpf;
        I(gn, hn) <+ ddt(cf2 * V(gn, hn)) + V(gn, hn) / rpr_hpf;
        I(gp, vss) <+ ddt(cpar_hpf * V(gp, vss));
        I(gn, vss) <+ ddt(cpar_hpf * V(gn, vss));

        I(ahpf) <+ V(ahpf) / a0_hpf + ddt(V(ahpf)) / (`M_TWO_PI * gbw_hpf) + V(gp, gn);
        V(hp, vss) <+ vcm + 0.5 * V(ahpf);
        V(hn, vss) <+ vcm - 0.5 * V(ahpf);

        // tap, with the cubic term of the stages ahead
        h = V(hp, hn);
        t = h - a3 * h * h * h;
        V(tapp, vss) <+ vcm + 0.5 * t;
        V(tapn, vss) <+ vcm - 0.5 * t;

        // integrator: the buffer with its bleed, r in halves into the virtual
        // ground with c_mid at the midpoint, c across the ota
        I(bleed) <+ V(bleed) - t + ddt(V(bleed)) / (`M_TWO_PI * fc_buf);
        b = gain_buf * (t - V(bleed));
        V(bp, vss) <+ vcm + 0.5 * b;
        V(bn, vss) <+ vcm - 0.5 * b;
        I(bp, mp) <+ V(bp, mp) / (0.5 * r_int);
        I(bn, mn) <+ V(bn, mn) / (0.5 * r_int);
        I(mp, ip) <+ V(mp, ip) / (0.5 * r_int);
        I(mn, in) <+ V(mn, in) / (0.5 * r_int);
        I(mp, vss) <+ ddt(c_mid * V(mp, vss));
        I(mn, vss) <+ ddt(c_mid * V(mn, vss));
        I(ip, sinp) <+ ddt(c_int * V(ip, sinp));
        I(in, sinn) <+ ddt(c_int * V(in, sinn));

        I(aint) <+ V(aint) / a0_int + ddt(V(aint)) / (`M_TWO_PI * gbw_int) + V(ip, in);
        V(sinp, vss) <+ vcm + 0.5 * V(aint);
        V(sinn, vss) <+ vcm - 0.5 * V(aint);

        // dc servo: the output through its low-pass sense plus the share around it,
        // returned into the virtual grounds through r's conductance
        vo = V(sinp, sinn);
        I(sense) <+ V(sense) - vo + ddt(servo_ts * V(sense));
        I(ip, vss) <+ -0.5 * (servo_lead * vo + servo_g * V(sense)) / r_int;
        I(in, vss) <+ 0.5 * (servo_lead * vo + servo_g * V(sense)) / r_int;

        // comparator: high-pass and lag in unit-conductance nodes, then tanh
        I(hold) <+ V(hold) - vo + ddt(V(hold)) / (`M_TWO_PI * fc_cmp);
        I(lead) <+ V(lead) - (vo - V(hold)) + ddt(td_cmp * V(lead));
        u = V(lead);
        V(clk, vss) <+ 0.5 * vdd_v * (1 + tanh((u - voff_cmp) / w_cmp));
    end
endmodule
