// vescel_port: the Vescel NIC's differential port admittance Y_nic = Y_on - Y_off, for OpenVAF.
//
// The cross-coupled pair presents Z = -1/(s C) - 2/gm between its drains (specification,
// section 1). Its transconductance rolls off with frequency, gm(s) = gm / (1 + s tgm), so the
// series term 2/gm(s) = |R| (1 + s tgm) carries an inductive part |R| tgm. Beside it, the sinks'
// output conductance and the gate-bias network leave a small parallel conductance g0.
//
//   Z_s(s)  = 1 / (s cneg) + rneg (1 + s tgm),      tgm = 1 / (2 pi f_gm)
//   Y_nic   = g0 + 1 / Z_s
//           = g0 + s cneg / (1 + s cneg rneg + s^2 cneg rneg tgm)
//
// cneg < 0 and rneg < 0 are the negative capacitance and the series negative resistance, both
// signed as the port sees them: C_neg(f) = Im(Y_nic) / (2 pi f) tends to cneg at low frequency
// (the parallel form of the specification, section 9), and Re(1 / (Y_nic - g0)) = rneg.
// tgm is the time constant of the gm roll-off (0: none). Parameters are fitted per corner by
// python/vescel/model.py from .ac runs of the transistor circuit, 100 MHz to 3 GHz.
//
// Valid for small signals around the operating point, 100 MHz to a few GHz: it has no
// Rb-Cc corner (below ~10 MHz the transistors' C_neg grows), no bias and no large-signal limit.
// Continuous-time only (OpenVAF).

`include "disciplines.vams"
`include "constants.vams"

module vescel_port(p, n);
    inout p, n;
    electrical p, n;
    electrical a;                 // between the series resistance and the capacitor

    parameter real cneg = -150e-15 from [-1e-9:1e-9];  // F, negative capacitance (< 0 when working)
    parameter real rneg = -100.0   from [-1e5:1e5];    // ohm, series negative resistance, -2/gm_eff
    parameter real tgm  = 5e-12    from [0:1e-9];    // s, gm roll-off, 1 / (2 pi f_gm)
    parameter real g0   = 0.0      from [-1:1];      // S, parallel conductance (sinks, bias)

    branch (p, a) bs;             // series: rneg (1 + s tgm)
    branch (a, n) bc;             // series: cneg

    analog begin
        I(p, n) <+ g0 * V(p, n);
        V(bs)   <+ rneg * (I(bs) + tgm * ddt(I(bs)));
        I(bc)   <+ cneg * ddt(V(bc));
    end
endmodule
