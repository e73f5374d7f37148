# Long records

Records too long for CI (specification section 8), run by `make records` and written down here,
failures too.

## Pin sequence (DR9, RV7)

The pin sequence is a bench of the sign-off (`signoff/vescel.toml`, bench `pinseq`, rows
`pin_sequence` and `pin_sequence_osc`) at every corner on the extracted core, so its figures are in
the datasheet's table; `make pinseq` runs it alone. The first cut's record (22 Dec 2026, schematic,
tt) latched the port at -1 V when N2 was entered straight from N1: the parked servo held an
unbalanced trim (its hold capacitor was referred to vdd while the bias floated). Fixed: the hold
capacitor is referred to vref, and ctrl runs the servo for its settle before the oscillator starts
when N2 is entered from anything but a settled (1,0,1). A 13-state scratch run (23 Dec 2026,
schematic, tt) latched nothing and left 3 N2 states without an oscillation at their end; the
9-state bench with the faster servo (settle ~1 us) latches nothing and oscillates in every osc_en
state at every corner, extracted (clean-clone `.ci/run`, 23 Dec 2026, 05:04 UTC).

## Headroom (RV1, RV2), `make headroom`

`signoff sim records/records.toml headroom` on the schematic (device probes), printed by `.ci/run`
at every corner. Run named in docs/review.md (headroom table) and docs/datasheet_table.md.

## Testmode over 30 fixed-seed mismatch samples (DR3, issue 5), `make testmode-mc`

`signoff sim records/records.toml testmode --corner tt --samples 30 -j 2` (every cell from its
schematic, the design of this revision with the counter's cosim delay at 1 ns, 23 Dec 2026, 15:13
to 15:53 UTC). All 30 samples and the unperturbed run gave their three counts; none printed a
co-simulation message (the previous run of this record, 07:27 UTC, lost samples 18 and 21 and the
unperturbed run to the cosim's time reversal: docs/failures.md, issue 8, counting bench). The
unperturbed run: counts 325 / 280 / 309, r_count -0.678 against r_ac -0.671, 0.96 %. Over the 30:

| figure | mean | sigma | min | max |
|---|---|---|---|---|
| ratio_err_pct (row `testmode_ratio`, limit 15 %) | 19.6 | 24.6 | 0.64 | 92.2 |
| r_count (C_neg/C_test from the counts) | -0.547 | 0.172 | -0.742 | -0.052 |
| r_ac (the .ac ratio) | -0.669 | 0.006 | -0.682 | -0.652 |
| swing_mv (limit 100 mV) | 50.7 | 1.5 | 46.9 | 53.6 |
| count_min (limit 100) | 278.8 | 5.1 | 271 | 290 |
| N0 / N1 / N2 counts | 324 / 279 / 302 | 5.8 / 5.1 / 9.3 | | |

Failure: 11 of the 30 samples read the ratio more than 15 % off (15.1 to 92.2 %; samples 3, 4, 9,
12, 16, 17, 19, 20, 24, 28, 29), while r_ac moves by +-2 %: in the worst (samples 3 and 17) N2
counts within 4 of N1, so the count sees almost no C_neg. The swing and the window rows hold in
every sample. Cause (scratch runs on these samples, docs/failures.md, issue 8, "the test mode
under mismatch"): in N2 alone the oscillator's two ramps are unequal (duty 0.66 and 0.36 against
0.5), because the comparator's offset centres the port up to 16 mV from where the held servo left
the NIC, and the NIC's conductance across that gap is a DC current against the ramps; the period
grows as 1/(1 - x^2) and r_count multiplies N2's error by about 11. Three duty-cycle loops in the
oscillator mended the tt samples (samples 3 and 17 to 1.4 and 4.0 % at best) but cost the cold
corners (ss_cold 31.5 -> 37.3 %, ff_cold 17.0 -> 20.4 % on the schematic) and were not taken;
open in signoff/pending (`testmode_mc`).

## Offset with the core extracted, `make offset-extracted`

The offset row (`offset.vdiff_mv`) is judged by the sign-off on the schematic, every cell from its
schematic (signoff/vescel.toml). The same deck with the core extracted from its layout (capacitance
only; records/extracted.toml), where each drawn finger is a device of its own, over the row's 30
fixed-seed samples: mean +- 3 sigma -6.7 / +5.2 mV at tt, -5.7 / +4.6 at ss_cold, -5.2 / +4.1 at
ss_hot, -8.1 / +6.3 at ff_cold and -7.4 / +5.7 at ff_hot (`make offset-extracted`, 24 Dec 2026,
on the revision with the PMOS sources entered as drawn; the extracted core itself is unchanged by
that revision). Every sample's gates sat within 0.51 mV of their bias at the measurement.

## Eye with the port model (issue 8), `make eye`

What was run: `make eye EYE_JOBS=2` (mk/eye.mk; 23 Dec 2026, 13:39 to 13:41 UTC, the design of
this revision), which is `signoff sim records/extracted.toml eye` at tt, ss_cold, ss_hot and
ff_cold and `signoff sim records/extracted.toml eye_tr` at tt: the core **extracted** from its
layout (capacitance only), the other cells from their schematics, as the sign-off simulates them,
so the fitted model is the one model/README.md tabulates; and `make eye-tr15` (table 3, every cell
from its schematic, an earlier run). The bench command is `python3 -m vescel.eye` (python/vescel/eye.py) with
the decks benches/eye_model.sp and benches/eye_tr.sp.

At each corner the bench first does what the model bench does: it runs the zin deck, fits the
model's `cneg`, `rneg`, `tgm`, `g0` to Y_nic = Y_on - Y_off from 100 MHz to 3 GHz with
python/vescel/model.py's functions, and checks the compiled model against its equation in .ac.
The stimulus is the bench node's Norton source carrying a +-50 uA NRZ current (the system bench's
100 uA step, 20 mV across r_bench), 20 ps edges, 100 ps UI, from a .op at zero current; the PRBS
is x^15 + x^14 + 1 (PRBS15) or x^7 + x^6 + 1 (PRBS7) from the all-ones state, each after a
lead-in of its own last bits (256 UI, 8 UI) so that every evaluated UI has its periodic history.
The swing that the shares refer to is I_pp x r_bench = 20 mV.

- **Eye height**: at the best sampling phase (1 ps steps over two UI from each bit's start), the
  lowest sample of the 1s less the highest sample of the 0s.
- **DDJ**: peak-to-peak spread of the zero crossings (of the node's zero-input level, its .op at
  zero current), folded on the UI grid. Every run below counted exactly one crossing a sent
  transition (16384 in PRBS15, 64 in PRBS7).

**The nodes.** The model node is the bench's 200 ohm and 250 fF, the powered-down circuit's port
admittance, and the compiled model, in parallel: Y_node = Y_off + Y_nic(model). The powered-down
circuit's port admittance (Y_off less the bench's R and C) is a Foster RC network fitted at the
same corner over the zin sweep, 1 MHz to 20 GHz: a parallel R and C and 12 to 14 series R-C
branches, non-negative least squares, largest error 0.0027 to 0.0036% of |Y_off|. Beside the
transistors (table 2) this network tracks the powered-down circuit within 0.07 uV over one PRBS7
period, so the powered-down node is represented by linear parts, and the model node differs from
it only by the model. The model node's admittance against the transistors' NIC-on node, largest
|Y_node / Y_on - 1|: 0.016 to 0.023% from 1 to 100 MHz, 0.047 to 0.076% from 100 MHz to 3 GHz
(the fitted band), and 3.0 to 4.9% above it, at 20 GHz.

**Table 1: PRBS15 (32767 UI, 3.3 us) at every corner, model node and powered-down node, core
extracted.** Gear at reltol 1e-4 (records/extracted.toml), steps of 2 ps at most.

| corner | fit: cneg, rneg, tgm, g0 | model node: eye | DDJ | powered down: eye | DDJ |
|---|---|---|---|---|---|
| tt | -165.2 fF, -145 ohm, 4.72 ps, 517 uS | 7.28 mV (36.4%) | 19.4 ps | 2.19 mV (11.0%) | 63.8 ps |
| ss_cold | -164.1 fF, -134 ohm, 3.56 ps, 387 uS | 7.04 mV (35.2%) | 21.8 ps | 2.09 mV (10.4%) | 64.9 ps |
| ss_hot | -162.7 fF, -161 ohm, 4.20 ps, 422 uS | 6.85 mV (34.3%) | 21.9 ps | 2.08 mV (10.4%) | 65.0 ps |
| ff_cold | -164.1 fF, -137 ohm, 5.28 ps, 625 uS | 7.57 mV (37.9%) | 17.7 ps | 2.31 mV (11.6%) | 62.7 ps |

With the NIC the eye is 3.3 times the powered-down node's and the DDJ a third of it at every
corner. The levels at the sampling phase (mean of the 1s less mean of the 0s) are 12.6 to 12.7 mV
on the model node and 11.0 to 11.1 mV powered down: the NIC's parallel conductance g0 (387 to
625 uS) lowers the node's low-frequency resistance, so the gain comes from the bandwidth, not the
level. On the schematic (every cell; the same benches from records/records.toml, 23 Dec 2026,
08:55 UTC, the revision before the C_test switch change) the fit gave cneg -117 to -122 fF and the
eyes 8.0 to 8.6 mV against 4.0 to 4.2 mV powered down: extraction adds about 70 fF to the
powered-down port (C_off) and 40 fF to |C_neg| (docs/failures.md, issue 7), so both eyes close
and the NIC's share of the opening grows.

**Table 2: one PRBS7 period (127 UI) at tt through the whole circuit, core extracted**, NIC on and
then powered down, the linear nodes driven by the same source in the same run (shared time
points). Gear at reltol 1e-4, steps of 2 ps at most, under a minute for both runs.

| node | eye | DDJ | largest difference of the node voltage |
|---|---|---|---|
| whole circuit, NIC on (transistors) | 7.31 mV (36.6%) | 19.41 ps | |
| model node | 7.29 mV (36.4%) | 19.39 ps | 0.027 mV (0.14% of the swing) from the transistors; 0.015 mV at the sampling phase |
| whole circuit, powered down | 2.35 mV (11.7%) | 63.10 ps | |
| powered-down node (RC network) | 2.35 mV (11.7%) | 63.10 ps | 0.00007 mV from the transistors |

The model holds over the PRBS7: its eye is 0.03 mV (0.3%) lower than the transistors', its DDJ
the same to 0.02 ps, and the node voltages differ by 0.027 mV at most. The picture at the end of
this section shows both eyes (footnote 1).

**Table 3: the whole PRBS15 (32767 UI, 3.3 us) at tt through the whole circuit, every cell from
its schematic**, NIC on, beside the model node fitted to the same schematic in the same run (`make
eye-tr15`, bench eye_tr15 in records/records.toml; 23 Dec 2026, 08:55 to 10:05 UTC, the revision
before the C_test switch change, which adds about 2 fF of switch junction to the powered-down port; the first complete run, on the previous revision's sinks, gave 8.44 / 8.40 mV and the same 0.067 mV): trapezoidal at reltol 1e-3
(on the PRBS7 it ran about as fast as gear at 1e-4, the 2 ps step limit setting the pace, and
moved the eyes by +0.02 mV and the largest difference by 0.2 uV), steps of 2 ps at most; 63
minutes on one core, 1.65 million time points.

| node | eye | DDJ | largest difference of the node voltage |
|---|---|---|---|
| whole circuit, NIC on (transistors) | 8.48 mV (42.4%) | 15.42 ps | |
| model node | 8.44 mV (42.2%) | 15.42 ps | 0.068 mV (0.34% of the swing) from the transistors; 0.026 mV at the sampling phase |

**The Rb-Cc term is not needed for the eye.** Over the 3.3 us the model's eye stays 0.04 mV below
the transistors', as on the PRBS7, and the largest difference is the PRBS7's (0.067 mV, the same
in the first and the second half of the run); the difference averaged over 100 UI stays within
0.22 uV (the first complete run, read from its node voltages by a scratch script, not a bench figure), so the
model's missing low-frequency term leaves no baseline wander. The reason is at the node: below a
few MHz the transistors' C_neg grows (-200 fF at 1 MHz in the zin sweep at tt, against the
model's -118 fF; about -1.1 pF near 300 kHz, PRBS15's lowest line, in a scratch .ac of the zin
deck from 1 kHz), but the susceptance this leaves, 0.5 to 2 uS, is swamped by the bench's 5 mS:
the model node's admittance is within 0.02% of the transistors' from 1 to 100 MHz at every corner.
No parameter was added to the model.

**Checks of the runs** (scratch reruns of the same decks in their run folders, with only the
method or step changed; not make targets): the tt PRBS15 model deck with steps of 0.5 ps gives an
eye of 8.41 mV on the model node and 4.17 mV powered down (+0.03 mV each), trapezoidal at 2 ps
8.40 and 4.15 mV; the PRBS7 transistor deck trapezoidal at reltol 1e-3 gives 8.44 mV on the
transistors, 8.40 mV on the model node, and the same largest difference, 0.067 mV.

**Not run**: the whole PRBS15 through the whole circuit with the core extracted (table 3 is on
the schematic: about 70 minutes there, longer extracted); the transistor runs at the other
corners; mismatch; other amplitudes than +-50 uA (no large-signal limit is checked); noise and
random jitter. **Corrected**: the previous revision of this section expected the extracted eye to
open further than the schematic's because of its larger |C_neg|; the extracted runs above show the
opposite, the larger C_off dominating.

**What failed**: the first version of the post-processor took the crossings of the mid level of
the sampled 1s and 0s; with PRBS7's unbalanced levels that gave a larger spread on one period
than on the whole PRBS15 on the same node (15.71 ps against 15.41 ps), which cannot be. Fixed:
the crossings are those of the zero-input level. Three starts of `make eye-tr15` came before the
first complete one (on the previous revision's sinks): the first ended after 9 minutes by a SIGTERM from outside the bench (the machine is
shared), the second was stopped at 12 minutes to take the crossing fix, and the third was stopped
at 44 minutes with its ngspice holding 7.9 GB: the deck kept every node of the circuit at every
time point. Fixed: the decks save only the nodes they read (about 0.1 GB for the recorded run).

1. The picture below: `make eye-plot` (scripts/eye_plot.py) from the run of `make eye` above
   (the footnote's time is the date of build/records/eye.log), tt: left, PRBS15 on the model
   node and the powered-down node; right, one PRBS7 period on the whole circuit with the NIC on
   and on the model node. Model and extracted core (the other cells schematic), as its footnote says.

![Eye of the model node against the powered-down node and the transistors](img/eye_model.png)
