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

| parameter | unit | meaning | tt fit (schematic) |
|---|---|---|---|
| `cneg` | F | negative capacitance (low-frequency limit of C(f)) | -133.3 fF |
| `rneg` | ohm | series negative resistance, -2/gm_eff | -227 ohm |
| `tgm` | s | gm roll-off time constant, 1/(2 pi f_gm) | 4.08 ps (f_gm 39 GHz) |
| `g0` | S | parallel conductance | 73.3 uS |

Valid as a small-signal model around the operating point from 100 MHz to a few GHz. It has no
Rb-Cc corner (below about 30 MHz the transistors' C_neg grows as the gate bias network turns the
sinks' conductance into susceptance), no bias, no noise and no large-signal limit. The ranges of
`cneg` and `rneg` admit either sign, so that a broken circuit's fit still simulates and is judged.

## The bench (`python3 -m vescel.model`, python/vescel/model.py)

At the corner in `$SIGNOFF_HEADER`: runs the zin bench's own deck (`benches/zin.sp`, inlined)
on the cells, fits the four parameters to `Y_nic` from 100 MHz to 3 GHz (Levenberg-Marquardt on
the relative complex error, from Levy's linearised fit; numpy only), simulates the compiled
model in ngspice on the same .ac sweep, checks it against its own equation (ngspice only warns of a
misnamed `.model` parameter and runs on), and prints `cneg_1g_err_pct` with the fitted parameters.

Measured (schematic, `signoff sim` with the bench added in a scratch configuration, CL
8.2u x 8.2u):

| corner | cneg_1g_err_pct | C_neg(1 GHz) transistors / model, fF | fit cneg, rneg, tgm, g0 | fit rms err |
|---|---|---|---|---|
| tt | 0.83 | -128.14 / -129.21 | -133.3 fF, -227 ohm, 4.08 ps, 73.3 uS | 1.09% |
| ss_cold | 0.63 | -165.13 / -166.17 | -172.9 fF, -198 ohm, 4.29 ps, 33.8 uS | 0.82% |
| ss_hot | 0.64 | -149.46 / -150.42 | -157.7 fF, -237 ohm, 4.80 ps, 17.0 uS | 0.84% |
| ff_cold | 1.23 | -110.92 / -112.28 | -115.2 fF, -236 ohm, 3.16 ps, 70.9 uS | 1.57% |

The model errs in one direction: C(f) of the transistors falls a little faster from 100 MHz to
1 GHz than the model's (the Rb-Cc corner's tail), so the model lands 0.6 to 1.3% high in
magnitude at 1 GHz.

Planted fault `tests/faults/cl_short.patch` (CL's w one micrometre short, 8.2u -> 7.2u), same
tree: `fit_cneg_ff` moves from -133.3 to -124.9 fF at tt (+8.4 fF, 6.3%), -172.9 to -163.0 at
ss_cold, -157.7 to -148.8 at ss_hot, -115.2 to -107.8 at ff_cold; `cneg_1g_ff` from -128.1 to
-120.2 fF at tt. `cneg_1g_err_pct` hardly moves (0.83 -> 0.87 at tt): the model is refitted to
whatever circuit it is given, so the row model_cneg cannot catch a circuit fault.
