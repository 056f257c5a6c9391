// LNA behavioural model

`include "constants.vams"
`include "disciplines.vams"

// Every parameter is a fit at one corner, supply and temperature, around
// that point's own bias. Where it holds:
//   frequency  10 MHz to 3 GHz, the fitted sweep; the poles extrapolate outside
//   level      up to a peak of about 0.12 V at rfin (one tone of -10 dBm or
//              two of -20 dBm available); k3 is fitted to IM3 at -30 dBm a tone
//              and k5 to one 1 GHz tone at -10 dBm, and beyond that peak the
//              polynomial folds back instead of saturating
//   supply     at vdd0; off it, only the supply current, out's DC level and
//              the supply coupling move, linearly, while gain, match and noise
//              stay those of the fit
//   load       fitted with 1 kohm in parallel with 0.3 pF; the reverse path
//              carries gain and match to other loads (checked with 50 ohm and
//              with 2 pF more), while iout0 holds out's DC level and k3 and k5
//              the compression for the fitted load alone
//   noise      fixed spectra, so a fit at another temperature is needed there

module lna(rfin, out, vdd, vss);
    inout rfin, out, vdd, vss;
    electrical rfin, out, vdd, vss;

    // input node behind the series noise voltage
    electrical inner;

    // pole states, each a unit-conductance node charged at its own rate
    electrical xin1, xin2, xin3, xin4;
    electrical xgm1, xgm2, xgm3, xgm4;
    electrical xout1, xout2, xout3;
    electrical xrev1, xrev2, xrev3, xblock;
    electrical xdd1, xdd2, xdd3;
    electrical xsup1, xsup2, xsup3;

    // Complex pole pairs, each a cosine and a sine state scaled to unit order
    // at DC. A pair at p = 2 pi (-decay + j oscillation) follows
    // dc/dt = |p| u - 2 pi (decay c + oscillation s) and
    // ds/dt = 2 pi (oscillation c - decay s).
    electrical xinc, xins, xgmc, xgms, xoutc, xouts, xrevc, xrevs, xddc, xdds, xsupc, xsups;

    // unit noise nodes, 1 V2/Hz white, or 1 V2/Hz at 1 GHz flicker and rising
    electrical white1, white2, flicker1, flicker2, rise1, rise2;

    // operating point of the fit
    parameter real vdd0 = 1.2 from (0:inf);
    parameter real vin0 = 0.6;
    parameter real vout0 = 0.5;
    parameter real idd0 = 0.0;
    parameter real iout0 = 0.0;

    // input admittance, gin + s cin + sum of gin_k / (1 + s / 2 pi fin_k)
    parameter real gin = 0.02;
    parameter real cin = 0.0;
    parameter real gin1 = 0.0;
    parameter real gin2 = 0.0;
    parameter real gin3 = 0.0;
    parameter real gin4 = 0.0;
    parameter real fin1 = 1e9 from (0:inf);
    parameter real fin2 = 1e9 from (0:inf);
    parameter real fin3 = 1e9 from (0:inf);
    parameter real fin4 = 1e9 from (0:inf);
    parameter real gin_cosine = 0.0;
    parameter real gin_sine = 0.0;
    parameter real fin_decay = 1e9 from (0:inf);
    parameter real fin_oscillation = 1e9 from (0:inf);

    // transconductance, same form, then odd-order compression of the input
    parameter real gm = 0.1;
    parameter real gm1 = 0.0;
    parameter real gm2 = 0.0;
    parameter real gm3 = 0.0;
    parameter real gm4 = 0.0;
    parameter real fgm1 = 1e9 from (0:inf);
    parameter real fgm2 = 1e9 from (0:inf);
    parameter real fgm3 = 1e9 from (0:inf);
    parameter real fgm4 = 1e9 from (0:inf);
    parameter real gm_cosine = 0.0;
    parameter real gm_sine = 0.0;
    parameter real fgm_decay = 1e9 from (0:inf);
    parameter real fgm_oscillation = 1e9 from (0:inf);
    parameter real k3 = 0.0;
    parameter real k5 = 0.0;

    // output admittance
    parameter real gout = 0.02;
    parameter real cout = 0.0;
    parameter real gout1 = 0.0;
    parameter real gout2 = 0.0;
    parameter real gout3 = 0.0;
    parameter real fout1 = 1e9 from (0:inf);
    parameter real fout2 = 1e9 from (0:inf);
    parameter real fout3 = 1e9 from (0:inf);
    parameter real gout_cosine = 0.0;
    parameter real gout_sine = 0.0;
    parameter real fout_decay = 1e9 from (0:inf);
    parameter real fout_oscillation = 1e9 from (0:inf);

    // reverse admittance, from out into the input node
    parameter real grev = 0.0;
    parameter real crev = 0.0;
    parameter real grev1 = 0.0;
    parameter real grev2 = 0.0;
    parameter real grev3 = 0.0;
    parameter real frev1 = 1e9 from (0:inf);
    parameter real frev2 = 1e9 from (0:inf);
    parameter real frev3 = 1e9 from (0:inf);
    parameter real grev_cosine = 0.0;
    parameter real grev_sine = 0.0;
    parameter real frev_decay = 1e9 from (0:inf);
    parameter real frev_oscillation = 1e9 from (0:inf);
    parameter real frev_block = 1e4 from (0:inf);

    // supply admittance and supply-to-output transconductance
    parameter real gdd = 0.0;
    parameter real cdd = 0.0;
    parameter real gdd1 = 0.0;
    parameter real gdd2 = 0.0;
    parameter real gdd3 = 0.0;
    parameter real fdd1 = 1e9 from (0:inf);
    parameter real fdd2 = 1e9 from (0:inf);
    parameter real fdd3 = 1e9 from (0:inf);
    parameter real gdd_cosine = 0.0;
    parameter real gdd_sine = 0.0;
    parameter real fdd_decay = 1e9 from (0:inf);
    parameter real fdd_oscillation = 1e9 from (0:inf);
    parameter real gsup = 0.0;
    parameter real gsup1 = 0.0;
    parameter real gsup2 = 0.0;
    parameter real gsup3 = 0.0;
    parameter real fsup1 = 1e9 from (0:inf);
    parameter real fsup2 = 1e9 from (0:inf);
    parameter real fsup3 = 1e9 from (0:inf);
    parameter real gsup_cosine = 0.0;
    parameter real gsup_sine = 0.0;
    parameter real fsup_decay = 1e9 from (0:inf);
    parameter real fsup_oscillation = 1e9 from (0:inf);

    // Input-referred noise as white, rising (f / 1 GHz) and flicker parts.
    // Each pair shares one unit node, which makes en and in correlated.
    // in_quadrature is the part of in that leads en_white by 90 degrees, as
    // the derivative of white1 scaled to its value at 1 GHz.
    parameter real en_white = 0.0;
    parameter real en_rise = 0.0;
    parameter real en_flicker = 0.0;
    parameter real in_white1 = 0.0;
    parameter real in_white2 = 0.0;
    parameter real in_rise1 = 0.0;
    parameter real in_rise2 = 0.0;
    parameter real in_flicker1 = 0.0;
    parameter real in_flicker2 = 0.0;
    parameter real in_quadrature = 0.0;
    parameter real flicker_exponent = 1.0 from (0:3];

    real u, w, vo, vr, vs;
    real rin, rgm, rout, rrev, rdd, rsup;

    analog begin
        u = V(inner, vss) - vin0;
        vo = V(out, vss) - vout0;
        vs = V(vdd, vss) - vdd0;

        // Block the reverse path below frev_block. With it at DC, the loop
        // through the compressed transconductance had a second operating
        // point far from vout0, which ngspice found at slow_cold.
        I(xblock) <+ V(xblock) - vo + ddt(V(xblock)) / (2 * `M_PI * frev_block);
        vr = vo - V(xblock);

        // compress the input swing
        w = u - k3 * u * u * u - k5 * u * u * u * u * u;

        // charge the pole states
        I(xin1) <+ V(xin1) - u + ddt(V(xin1)) / (2 * `M_PI * fin1);
        I(xin2) <+ V(xin2) - u + ddt(V(xin2)) / (2 * `M_PI * fin2);
        I(xin3) <+ V(xin3) - u + ddt(V(xin3)) / (2 * `M_PI * fin3);
        I(xin4) <+ V(xin4) - u + ddt(V(xin4)) / (2 * `M_PI * fin4);
        I(xgm1) <+ V(xgm1) - w + ddt(V(xgm1)) / (2 * `M_PI * fgm1);
        I(xgm2) <+ V(xgm2) - w + ddt(V(xgm2)) / (2 * `M_PI * fgm2);
        I(xgm3) <+ V(xgm3) - w + ddt(V(xgm3)) / (2 * `M_PI * fgm3);
        I(xgm4) <+ V(xgm4) - w + ddt(V(xgm4)) / (2 * `M_PI * fgm4);
        I(xout1) <+ V(xout1) - vo + ddt(V(xout1)) / (2 * `M_PI * fout1);
        I(xout2) <+ V(xout2) - vo + ddt(V(xout2)) / (2 * `M_PI * fout2);
        I(xout3) <+ V(xout3) - vo + ddt(V(xout3)) / (2 * `M_PI * fout3);
        I(xrev1) <+ V(xrev1) - vr + ddt(V(xrev1)) / (2 * `M_PI * frev1);
        I(xrev2) <+ V(xrev2) - vr + ddt(V(xrev2)) / (2 * `M_PI * frev2);
        I(xrev3) <+ V(xrev3) - vr + ddt(V(xrev3)) / (2 * `M_PI * frev3);
        I(xdd1) <+ V(xdd1) - vs + ddt(V(xdd1)) / (2 * `M_PI * fdd1);
        I(xdd2) <+ V(xdd2) - vs + ddt(V(xdd2)) / (2 * `M_PI * fdd2);
        I(xdd3) <+ V(xdd3) - vs + ddt(V(xdd3)) / (2 * `M_PI * fdd3);
        I(xsup1) <+ V(xsup1) - vs + ddt(V(xsup1)) / (2 * `M_PI * fsup1);
        I(xsup2) <+ V(xsup2) - vs + ddt(V(xsup2)) / (2 * `M_PI * fsup2);
        I(xsup3) <+ V(xsup3) - vs + ddt(V(xsup3)) / (2 * `M_PI * fsup3);

        // charge the pole pairs
        rin = hypot(fin_decay, fin_oscillation);
        rgm = hypot(fgm_decay, fgm_oscillation);
        rout = hypot(fout_decay, fout_oscillation);
        rrev = hypot(frev_decay, frev_oscillation);
        rdd = hypot(fdd_decay, fdd_oscillation);
        rsup = hypot(fsup_decay, fsup_oscillation);
        I(xinc) <+ (fin_decay * V(xinc) + fin_oscillation * V(xins)) / rin - u
            + ddt(V(xinc)) / (2 * `M_PI * rin);
        I(xins) <+ (fin_decay * V(xins) - fin_oscillation * V(xinc)) / rin
            + ddt(V(xins)) / (2 * `M_PI * rin);
        I(xgmc) <+ (fgm_decay * V(xgmc) + fgm_oscillation * V(xgms)) / rgm - w
            + ddt(V(xgmc)) / (2 * `M_PI * rgm);
        I(xgms) <+ (fgm_decay * V(xgms) - fgm_oscillation * V(xgmc)) / rgm
            + ddt(V(xgms)) / (2 * `M_PI * rgm);
        I(xoutc) <+ (fout_decay * V(xoutc) + fout_oscillation * V(xouts)) / rout - vo
            + ddt(V(xoutc)) / (2 * `M_PI * rout);
        I(xouts) <+ (fout_decay * V(xouts) - fout_oscillation * V(xoutc)) / rout
            + ddt(V(xouts)) / (2 * `M_PI * rout);
        I(xrevc) <+ (frev_decay * V(xrevc) + frev_oscillation * V(xrevs)) / rrev - vr
            + ddt(V(xrevc)) / (2 * `M_PI * rrev);
        I(xrevs) <+ (frev_decay * V(xrevs) - frev_oscillation * V(xrevc)) / rrev
            + ddt(V(xrevs)) / (2 * `M_PI * rrev);
        I(xddc) <+ (fdd_decay * V(xddc) + fdd_oscillation * V(xdds)) / rdd - vs
            + ddt(V(xddc)) / (2 * `M_PI * rdd);
        I(xdds) <+ (fdd_decay * V(xdds) - fdd_oscillation * V(xddc)) / rdd
            + ddt(V(xdds)) / (2 * `M_PI * rdd);
        I(xsupc) <+ (fsup_decay * V(xsupc) + fsup_oscillation * V(xsups)) / rsup - vs
            + ddt(V(xsupc)) / (2 * `M_PI * rsup);
        I(xsups) <+ (fsup_decay * V(xsups) - fsup_oscillation * V(xsupc)) / rsup
            + ddt(V(xsups)) / (2 * `M_PI * rsup);

        // Generate the unit noise. white1's branch names vss, because its
        // noise was lost behind ddt when the node was tied to implicit ground.
        I(white1, vss) <+ V(white1, vss) + white_noise(1.0, "white1");
        I(white2) <+ V(white2) + white_noise(1.0, "white2");
        I(flicker1) <+ V(flicker1) + flicker_noise(pow(1e9, flicker_exponent), flicker_exponent, "flicker1");
        I(flicker2) <+ V(flicker2) + flicker_noise(pow(1e9, flicker_exponent), flicker_exponent, "flicker2");

        // The rising noise is a flicker source of exponent -2. In ngspice's
        // .noise, a ddt or a pole state behind a noise node gave no noise.
        I(rise1) <+ V(rise1) + flicker_noise(1e-18, -2.0, "rise1");
        I(rise2) <+ V(rise2) + flicker_noise(1e-18, -2.0, "rise2");

        // input: series noise voltage, admittance, reverse path and noise current
        V(rfin, inner) <+ en_white * V(white1) + en_rise * V(rise1)
            + en_flicker * V(flicker1);
        I(inner, vss) <+ gin * u + cin * ddt(u)
            + gin1 * V(xin1) + gin2 * V(xin2) + gin3 * V(xin3) + gin4 * V(xin4)
            + gin_cosine * V(xinc) + gin_sine * V(xins);
        I(inner, vss) <+ grev * vr + crev * ddt(vr)
            + grev1 * V(xrev1) + grev2 * V(xrev2) + grev3 * V(xrev3)
            + grev_cosine * V(xrevc) + grev_sine * V(xrevs);
        I(inner, vss) <+ in_white1 * V(white1) + in_white2 * V(white2)
            + in_rise1 * V(rise1) + in_rise2 * V(rise2)
            + in_flicker1 * V(flicker1) + in_flicker2 * V(flicker2)
            + in_quadrature * ddt(V(white1, vss)) / (2 * `M_PI * 1e9);

        // Output: transconductance, own admittance and supply coupling. The
        // capacitors take ddt of the offset voltages, because ddt(V(out, vss))
        // compiled but added no admittance in ngspice.
        I(out, vss) <+ gm * w + gm1 * V(xgm1) + gm2 * V(xgm2) + gm3 * V(xgm3) + gm4 * V(xgm4)
            + gm_cosine * V(xgmc) + gm_sine * V(xgms);
        I(out, vss) <+ gout * vo + cout * ddt(vo) + gout1 * V(xout1) + gout2 * V(xout2)
            + gout3 * V(xout3) + gout_cosine * V(xoutc) + gout_sine * V(xouts);
        I(out, vss) <+ gsup * vs + gsup1 * V(xsup1) + gsup2 * V(xsup2) + gsup3 * V(xsup3)
            + gsup_cosine * V(xsupc) + gsup_sine * V(xsups);

        // The load's share of the output bias comes from vdd, so that the
        // supply current includes it.
        I(vdd, out) <+ iout0;

        // supply current, decoupling and its damping
        I(vdd, vss) <+ idd0 + gdd * vs + cdd * ddt(vs)
            + gdd1 * V(xdd1) + gdd2 * V(xdd2) + gdd3 * V(xdd3) + gdd_cosine * V(xddc) + gdd_sine * V(xdds);
    end
endmodule
