// Behavioural model of the folded double-balanced down-conversion mixer.
//
//   i_rf    = G1 v_rf - G3 v_rf^3, each half i_rf/2 held at or above -I2
//   tsw w' + w = tanh(v_lo / vlim)
//   v_c     = Kc w (i_p - i_n) + Vos
//   v_if    = v_c / ((1 + s/(2 pi f1)) (1 + s/(2 pi f2))) about vcm
//
// v_rf and v_lo are the differential pin voltages. G3 is the third order of the whole path, not of
// the RF pair alone: with G1 and I2 held, it is the G3 whose clipped cubic compresses the 50 MHz
// tone as the whole transistor mixer does from -30 to -14 dBm, which for a small compression c at
// pin amplitude a reads G3 = 4/3 G1 c / a^2. The LO buffer limits, so w is a square of unit height
// whose edges are the buffer's (tsw) and not the LO's slope; vlim only rounds the limiter for the
// solver and lies 30 dB under the LO pin amplitude at -6 dBm.

`include "constants.vams"
`include "disciplines.vams"

module folded_mixer(vdd, vss, ibias, rf_p, rf_n, lo_p, lo_n, if_p, if_n);
    inout vdd, vss, ibias, rf_p, rf_n, lo_p, lo_n, if_p, if_n;
    electrical vdd, vss, ibias, rf_p, rf_n, lo_p, lo_n, if_p, if_n;
    electrical switch, pole1, pole2;

    // TRANSCONDUCTOR AND QUAD
    // defaults are the fit at tt on the extracted core; the model bench fits every corner
    parameter real g1 = 11.47e-3 from (0:inf);    // A/V, differential quad current over RF pin voltage
    parameter real g3 = 83.49e-3;                 // A/V^3
    parameter real i2 = 0.5969e-3 from (0:inf);   // quad current of each side, the clip
    parameter real kc = 453.2 from (0:inf);       // ohm, commutated current to IF voltage at DC
    parameter real tsw = 6.35e-12 from (0:inf);   // s, edge time constant of the limited LO
    parameter real vlim = 14e-3 from (0:inf);     // V of differential LO pin voltage

    // IF PATH
    parameter real fp1 = 139.6e6 from (0:inf);
    parameter real fp2 = 978.7e6 from (0:inf);
    parameter real vos = -48.1e-6;                // systematic, no mismatch
    parameter real vcm = 0.770;
    parameter real rout = 1.0 from (0:inf);

    // PORTS
    parameter real rrf = 117.2 from (0:inf);      // differential, in parallel with crf
    parameter real crf = 0.410e-12 from [0:inf);
    parameter real rlo = 13.26e3 from (0:inf);    // differential, in parallel with clo
    parameter real clo = 6.35e-15 from [0:inf);
    parameter real rbias = 8.21e3 from (0:inf);
    parameter real idd = 11.40e-3 from [0:inf);

    real vrf, current, half_p, half_n, round, product;

    analog begin
        // INPUTS AND SUPPLY
        I(rf_p, rf_n) <+ V(rf_p, rf_n) / rrf + crf * ddt(V(rf_p, rf_n));
        I(lo_p, lo_n) <+ V(lo_p, lo_n) / rlo + clo * ddt(V(lo_p, lo_n));
        I(ibias, vss) <+ V(ibias, vss) / rbias;
        I(vdd, vss) <+ idd;

        // RF CURRENT
        vrf = V(rf_p, rf_n);
        current = g1 * vrf - g3 * vrf * vrf * vrf;

        // Each side's quad current can fall to zero but not below, so each half of the signal
        // current is clipped at -i2 alone. The rounding keeps the corner smooth for the solver.
        round = 1e-3 * i2;
        half_p = 0.5 * (0.5 * current - i2 + sqrt((0.5 * current + i2) * (0.5 * current + i2) + round * round));
        half_n = 0.5 * (-0.5 * current - i2 + sqrt((-0.5 * current + i2) * (-0.5 * current + i2) + round * round));

        // LIMITED LO
        I(switch, vss) <+ V(switch, vss) - tanh(V(lo_p, lo_n) / vlim);
        I(switch, vss) <+ tsw * ddt(V(switch, vss));

        // SWITCHING
        product = kc * V(switch, vss) * (half_p - half_n) + vos;

        // IF POLES
        I(pole1, vss) <+ V(pole1, vss) - product;
        I(pole1, vss) <+ ddt(V(pole1, vss)) / (`M_TWO_PI * fp1);
        I(pole2, vss) <+ V(pole2, vss) - V(pole1, vss);
        I(pole2, vss) <+ ddt(V(pole2, vss)) / (`M_TWO_PI * fp2);

        // OUTPUT
        I(if_p, vss) <+ (V(if_p, vss) - vcm - 0.5 * V(pole2, vss)) / rout;
        I(if_n, vss) <+ (V(if_n, vss) - vcm + 0.5 * V(pole2, vss)) / rout;
    end
endmodule
