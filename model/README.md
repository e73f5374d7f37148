# model: the Verilog-A port model

`vescel_port.va` is the NIC's differential port admittance `Y_nic = Y_on - Y_off` (the NIC
alone: the bench node, the switches and every fixed load cancel in the difference), for OpenVAF
and ngspice's OSDI. `make model` compiles it to `build/model/vescel_port.osdi` (mk/model.mk).

## Equations

The cross-coupled pair gives `Z = 1/(s cneg) + rneg` (specification, section 1: `-1/(s C_L) -
2/gm`, scaled by the gate divider). Its transconductance rolls off, `gm(s) = gm / (1 + s tgm)`,
so the series term grows as `rneg (1 + s tgm)`; the sinks' output conductance and the gate bias
leave a parallel `g0`:

    Y_nic(s) = g0 + s cneg / (1 + s cneg rneg (1 + s tgm))
    C(f)     = Im(Y_nic) / (2 pi f)                      parallel form, specification section 9
             = cneg (1 - w^2 cneg rneg tgm) / ((1 - w^2 cneg rneg tgm)^2 + (w cneg rneg)^2)

| parameter | unit | meaning | tt fit (schematic, 2026-12-22 tree) |
|---|---|---|---|
| `cneg` | F | negative capacitance (low-frequency limit of C(f)) | -129.9 fF |
| `rneg` | ohm | series negative resistance, -2/gm_eff | -229 ohm |
| `tgm` | s | gm roll-off time constant, 1/(2 pi f_gm) | 4.70 ps (f_gm 34 GHz) |
| `g0` | S | parallel conductance | 96.9 uS |

Valid as a small-signal model around the operating point from 100 MHz to a few GHz. It has no
Rb-Cc corner (below about 30 MHz the transistors' C_neg grows as the gate bias network turns the
sinks' conductance into susceptance), no bias, no noise and no large-signal limit. The ranges of
`cneg` and `rneg` admit either sign, so that a broken circuit's fit still simulates and is judged.

## The bench (`python3 -m vescel.model`, python/vescel/model.py)

At the corner in `$SIGNOFF_HEADER`: runs the zin bench's own deck (`benches/zin.sp`, inlined)
on the cells, fits the four parameters to `Y_nic` from 100 MHz to 3 GHz (Levenberg-Marquardt on
the relative complex error, from Levy's linearised fit; numpy only), simulates the compiled
model in ngspice on the same .ac sweep, checks it against its own equation (ngspice ignores a
misnamed `.model` parameter silently), and prints `cneg_1g_err_pct` with the fitted parameters.

Measured (schematic, `signoff sim` with the bench added in a scratch configuration):

| corner | cneg_1g_err_pct | C_neg(1 GHz) transistors / model, fF | fit cneg, rneg, tgm, g0 | fit rms err |
|---|---|---|---|---|
| tt | 0.58 | -125.43 / -126.15 | -129.9 fF, -229 ohm, 4.70 ps, 96.9 uS | 0.74% |
| ss_cold | 0.53 | -161.95 / -162.81 | -169.2 fF, -199 ohm, 4.50 ps, 51.2 uS | 0.68% |
| ss_hot | 0.47 | -146.68 / -147.37 | -154.2 fF, -239 ohm, 5.13 ps, 38.5 uS | 0.60% |
| ff_cold | 0.78 | -108.53 / -109.38 | -112.0 fF, -239 ohm, 4.40 ps, 98.6 uS | 0.97% |

The model errs in one direction: C(f) of the transistors falls a little faster from 100 MHz to
1 GHz than the model's (the Rb-Cc corner's tail), so the fit lands about 0.5 to 0.8% high in
magnitude at 1 GHz.

Planted fault `tests/faults/cl_short.patch` (CL w 8u -> 7u): at tt `fit_cneg_ff` moves from
-129.9 to -121.7 fF (+8.2 fF, 6.3%) and `cneg_1g_ff` from -125.4 to -117.7 fF; at ss_cold from
-169.2 to -159.5 fF. `cneg_1g_err_pct` does not move (0.58 -> 0.60 at tt): the model is refitted
to whatever circuit it is given.
