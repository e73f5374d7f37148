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

| parameter | unit | meaning | tt fit (core extracted) |
|---|---|---|---|
| `cneg` | F | negative capacitance (low-frequency limit of C(f)) | -165.2 fF |
| `rneg` | ohm | series negative resistance, -2/gm_eff | -145 ohm |
| `tgm` | s | gm roll-off time constant, 1/(2 pi f_gm) | 4.72 ps (f_gm 34 GHz) |
| `g0` | S | parallel conductance | 517 uS |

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

Measured: the model bench of `signoff run signoff/vescel.toml` in `.ci/run` on a clean clone of 7b45677 with an empty HOME (23 Dec 2026, 15:53 UTC, 22 minutes in all; SIGNOFF OPEN), the core extracted from its layout (the bench's cell
list makes `$SIGNOFF_NETLIST` hold the drawn core), the other cells from their schematics; the
model is refitted at each corner:

| corner | cneg_1g_err_pct | C_neg(1 GHz) transistors / model, fF | fit cneg, rneg, tgm, g0 | fit rms / max err |
|---|---|---|---|---|
| tt | 0.017 | -162.17 / -162.20 | -165.2 fF, -145 ohm, 4.72 ps, 517 uS | 0.049 / 0.20 % |
| ss_cold | 0.014 | -161.51 / -161.54 | -164.1 fF, -134 ohm, 3.56 ps, 387 uS | 0.039 / 0.16 % |
| ss_hot | 0.029 | -159.01 / -159.06 | -162.7 fF, -161 ohm, 4.20 ps, 422 uS | 0.068 / 0.27 % |
| ff_cold | 0.014 | -161.57 / -161.60 | -164.1 fF, -137 ohm, 5.28 ps, 625 uS | 0.043 / 0.18 % |

Below 100 MHz the transistors' C(f) grows as the Rb-Cc corner's tail enters (the gate bias network
turns the sinks' conductance into susceptance); the model has no such term, so it holds from
100 MHz to a few GHz, the band of the rows (plot: docs/img/model.png).

Planted faults: the model is refitted to whatever circuit it is given, so `model_cneg` cannot catch
a circuit fault; the fault that moves the model's C_neg is `tests/faults/cc_decimal.patch` (Cc
entered as 4.8 um squares instead of 48 um in the schematic and the layout script alike): the
fitted C_neg turns positive at every corner and `spec:cneg_100m` fails (the sign-off's fault check).

## In transient: the eye records

`make eye` (Long records, section "Eye with the port model") puts the compiled model across the
bench node with the powered-down port: a 10 Gb/s PRBS15 at each corner, and at tt beside the whole
circuit, with the core extracted as the sign-off simulates it (`make eye`, 23 Dec 2026, 13:39 UTC):
on one PRBS7 period at tt the model node's eye is 7.29 mV against the transistors' 7.31 mV, its
crossing spread 19.39 against 19.41 ps, and the node voltages differ by 0.027 mV at most; with
the NIC the PRBS15 eye is 6.85 to 7.57 mV over the corners against 2.08 to 2.31 mV powered down.
On the whole PRBS15 (3.3 us, every cell from its schematic, model fitted to the schematic, tt) the model node's eye is 8.44 mV against the
transistors' 8.48 mV, its crossing spread 15.42 against 15.42 ps, and the node voltages differ by
0.068 mV at most, during the edges (0.34% of the 20 mV swing). The missing Rb-Cc corner does not
show in the eye: the bench's 200 ohm swamps the susceptance that it leaves below a few MHz, so no
parameter was added.
