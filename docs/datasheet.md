# Vescel datasheet

Floating negative-capacitance cell for the differential input node of a 10 Gb/s-class optical
receiver, IHP SG13G2, 1.08 to 1.32 V, -20 to 85 C: a negative capacitance of -135 to -162 fF on the
node (pads, ESD, the receiver's input), and a test mode that measures it on chip (an oscillator on
the port and a counter). In this revision the cell's own capacitance powered down (C_off, 260 to
267 fF) is larger than the C_neg it adds: with the NIC on, the node holds about 100 to 127 fF more
than with no cell at all and reaches 0.88 to 0.95 of the bare node's bandwidth; the ratio to the
cell powered down (1.79 to 1.92) is met because powered down is slower still (summary below;
signoff/pending).

Every figure here comes from one run: `signoff run signoff/vescel.toml` in `.ci/run` on a clean clone of 2cdeaa4 with an empty HOME (24 Dec 2026, 16:32 UTC start, 86 minutes in all; SIGNOFF OPEN; `signoff/vescel_core.toml` SIGNOFF PASS), unless a line names another. The core (NIC, sinks,
CMFB, load capacitor) is drawn (`layout/core.tcl`) and simulated extracted from that layout
(capacitance only; the drawn paths' resistance added by the `zin_paths` bench); the other cells (bias, servo, oscillator, switches, control) from their
schematics. The port offset is the exception: the specification judges it on the schematic, so its
bench runs every cell from its schematic, the core too (`python/vescel/schematic.py`). The per-corner table with limits and margins, the extracted rows beside their
schematic values, the power by block and the headroom table are generated from that run
(docs/datasheet_table.md, by scripts/datasheet_table.py); the plots from the same run's data
(docs/img, by `make plots`: scripts/plots.py, scripts/eye_plot.py for the eye record, layout/png.py for the layout). What is not met is listed in `signoff/pending`.

## Summary (extracted core; C_neg rows at 1.08 V / 1.32 V)

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| C_neg at 100 MHz, fF | -153.0 / -151.6 | -152.1 / -162.1 | -153.5 / -152.8 | -153.0 / -150.2 | -138.4 / -135.1 | -180 to -120 |
| C_off, powered down, fF | 265.2 / 261.8 | 265.6 / 262.2 | 266.9 / 263.6 | 264.1 / 260.4 | 265.3 / 261.8 | <= 150 (project row): missed |
| net capacitance the cell adds, C_off + C_neg, fF | +112.3 / +110.2 | +113.5 / +100.2 | +113.4 / +110.8 | +111.1 / +110.2 | +126.9 / +126.7 | <= 0 (project row): missed |
| bandwidth with the NIC on over the bare node's (3.18 GHz) | 0.916 | 0.890 | 0.875 | 0.951 | 0.884 | >= 1 (project row): missed |
| bandwidth, NIC on over powered down | 1.862 | 1.823 | 1.792 | 1.918 | 1.793 | >= 1.5 (stretch 1.8: missed at ss_hot and ff_hot) |
| C_neg flatness, 100 MHz to 3 GHz, % | 15.2 / 13.6 | 13.5 / 12.6 | 17.7 / 15.6 | 13.5 / 12.1 | 16.3 / 14.5 | <= 20 |
| the same with the drawn paths' resistance, % | 16.3 / 14.6 | 15.0 / 14.1 | 19.5 / 17.3 | 14.3 / 12.8 | 17.2 / 15.4 | <= 20 (project row) |
| rise-time ratio from power-up, whole circuit | 1.915 | 1.869 | 1.831 | 1.957 | 1.829 | >= 1.5 |
| port noise current at 1 GHz, pA/rtHz | 22.6 | 20.7 | 22.8 | 22.3 | 23.9 | stretch <= 20: missed |
| test-mode ratio against .ac, % | 63.0 | 143.8 | 39.9 | 133.2 | 9.9 | <= 15: missed at four corners (the next revision's) |
| port offset, mean -3 sigma / mean +3 sigma of 30 fixed-seed samples, mV (schematic) | -6.9 / +6.7 | -6.8 / +6.0 | -5.2 / +4.8 | -8.5 / +8.4 | -7.3 / +7.6 | -15 to +15 |

Over the five corners and both supply ends C_neg spans -135.1 to -162.1 fF (27 fF); the figures
above are what those ten points show, no more. Supply power, NIC on, tt: 6.69 mW (limit 11 mW).
Drawn core area: 34,421 um2 (`signoff run signoff/vescel_core.toml` in the same CI run, figure
core.area_um2).

## Pins

| pin | direction | function |
|---|---|---|
| inp, inn | analog | the port: the receiver's differential input node; common mode held at VDD - 0.33 V |
| iref | in | 50 uA reference current, sourced into the pin |
| nic_en, osc_en, test_sel | in, static CMOS | mode pins (Modes, below) |
| clk | out, CMOS | the test oscillator's clock, to the counter (`rtl/vescel_counter.sv`) |
| vdd, vss | supply | 1.08 to 1.32 V |

## Modes and transitions

| nic_en | osc_en | test_sel | state | port load |
|---|---|---|---|---|
| 0 | 0 | x | powered down | receiver node |
| 1 | 0 | 0 | normal: NIC on | receiver node (required) |
| 1 | 0 | 1 | NIC on with C_test, oscillator off; the servo settles | none |
| 0 | 1 | 0 | count N0 | none |
| 0 | 1 | 1 | count N1 | none |
| 1 | 1 | 1 | count N2 | none |
| 1 | 1 | 0 | not allowed: the NIC stays off | |

Any allowed state may follow any other: the pin-sequence bench (rows `pin_sequence` and
`pin_sequence_osc`) runs power-up, N0, N1, N2 entered from N1 and from N0, (1,0,1), normal mode and
back at every corner, and no state latches or fails to oscillate. Timing:

| transition | settle |
|---|---|
| `nic_en` rising on a supply already up, after `nic_en` has been low for longer than the one-shot's delay (Rd-Cd, ~1 us) | the gates are precharged for ~1 us; the node is ready 2 us after (the rise-time ratio is measured there; `gate_settle_mv` 0.44 to 0.53 mV from the gates' bias) |
| a supply ramp with `nic_en` already high, or `nic_en` high again within the one-shot's delay | the one-shot compares `nic_en` with its own delayed copy, and here the two follow each other: it does not fire, and the gates settle with the ~6.5 us Rb-Cc time constant; allow several of them (seen failing: the gates still far from their bias 2 us after such a start) |
| into N2 from anything but a settled (1,0,1) | `ctrl` runs the offset servo for its settle (~1 us at tt, 0.75 to 1.6 us over the corners), then starts the oscillator |
| into N2 from a settled (1,0,1) | the oscillator starts at once; the servo holds |
| into N0 or N1 | allow 1 us for the port CM before the count window opens |
| count window | the counter's reset release, 20 settle cycles, then 100 counted cycles of a 100 MHz reference (1 us) |
| N2's count window | opens only after N2's period has settled once the oscillator runs: at tt within 0.1 % by 0.25 us after `osc_en` rises; at the slow corners it takes longer (seen failing: a window opened at 0.25 us at ss_cold read N2's period long) |

## How it works

M1 and M2 (the kit's RF NMOS, `sg13_lv_rf_nmos` with rfmode = 1: four devices of 4 fingers x 8u
each, 128u/0.13u, 2.4 mA each at tt) are cross-coupled through 3.5 pF MIM coupling capacitors.
Their gates sit at VDD through 1.8 MOhm of rhigh (600 um, from `vgt`, a CMOS driver that is VDD
with the NIC on and vss with it off), so each source settles at VDD - VGS1 with no bias node that
has to reach the supply. A 2.4 um MIM load CL joins the sources; each source has a cascoded NMOS
sink (2.4 mA; sink 720u/0.3u and cascode 240u/0.13u, sized for Vdsat so that each of the four
stacked devices keeps 50 mV over it at 1.08 V; output resistance 3.9 to 5.8 kOhm) and a
threshold-tracking MOS capacitor (64u/0.2u) on it. PMOS sources at L 0.13u (no cascode; 148u fixed
from a bias diode, 40u set by a 5-transistor OTA) hold the port's common mode at VDD - 0.33 V
(CMFB); 28 kOhm keepers hold it with the NIC off. When `nic_en` rises on a supply that is already up,
after being low for longer than the one-shot's delay, a one-shot in the bias closes PMOS switches
from VDD to the gates for about 1 us, so the gates start at their bias and the ~6.5 us Rb-Cc time
constant costs no settling. After a slow supply ramp with `nic_en` already high, or a power-down
shorter than that delay, the one-shot does not fire, and the gates settle with the Rb-Cc time
constant instead: the node then needs several of them. The drawn core has cut arrays on the gate, port and
source paths, tap rings round the pair and the sinks, and every matched pair on one centroid
(`make layout` checks it from the GDS).

In the test states a slow offset servo steers a trim current difference into the sink cascodes'
sources; `ctrl` lets it settle (about 1 us at tt, 0.75 to 1.6 us over the corners) before the oscillator starts whenever N2 is
entered from anything but a settled (1,0,1), and holds it while the oscillator runs. The relaxation
oscillator (comparator with hysteresis reading the port pins, steered current, Cosc on the port
pins) joins the port through transmission gates; the test capacitor is 2 x 400 fF MIM switched at
its far plates.

## Operating conditions

| item | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| reference | 50 uA into `iref` |
| port common mode | VDD - 0.33 V (the CMFB holds it 12 to 15 mV below vcm) |
| port load in normal mode | the receiver's node (the bench: 200 ohm in parallel with 250 fF) |
| supply power, NIC on | 6.69 mW at tt; 5.34 (ss_cold) to 8.02 mW (ff_cold) |

Power by block (operating point, NIC on, normal mode; `signoff sim records/records.toml
power_blocks` in the same CI run, schematic), at tt: core (NIC, sinks, CMFB) 5.98 mW, bias 0.40 mW,
servo 0.24 mW, reference current 0.06 mW, oscillator, switches and ctrl under 1 uW (all corners:
docs/datasheet_table.md).

## Mismatch

The port's differential offset (row `offset`, NIC on, normal mode, bench node, end of a transient
from a supply ramp), over 30 fixed-seed mismatch samples a corner, mean -3 sigma / mean +3 sigma,
against +-15 mV:

| view | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| schematic, every cell (the row; this document's run) | -6.9 / +6.7 | -6.8 / +6.0 | -5.2 / +4.8 | -8.5 / +8.4 | -7.3 / +7.6 |
| core extracted, other cells schematic (`make offset-extracted`, 24 Dec 2026; a record) | -6.7 / +5.2 | -5.7 / +4.6 | -5.2 / +4.1 | -8.1 / +6.3 | -7.4 / +5.7 |

The fast corners are the worst: the PMOS sources' current mismatch flows in the port's DC
resistance (the bench node's 200 ohm in parallel with the cell's own). The PMOS sources are entered in the schematic as drawn, one
instance for each pair of fingers that share a drain strip, since the kit's mismatch model draws its
gate-length term once an instance.

The test mode over 30 fixed-seed samples at
tt, on the previous revision (schematic, `make testmode-mc`, 23 Dec 2026, 15:13 UTC; Long records; not rerun on this one, whose ratio misses without mismatch): all 30 samples gave
counts, and 11 of them read the ratio more than 15 % off (mean 19.6 %, sigma 24.6 %, worst 92.2 %)
while the .ac ratio moved +-2 %; swing (46.9 to 53.6 mV) and window (>= 271 counts) held in all.
The cause is the comparator's offset against the held servo's rest point, which unbalances the
oscillator's ramps in N2 alone (docs/failures.md). Open (signoff/pending, `testmode_mc`): on a chip,
read the three counts with care where N2 and N1 differ by only a few counts.

## Use notes

- With `nic_en` high in normal mode the receiver's node must be on the port: nothing in the IP can
  see it, and without a load the port's capacitance is C_off + C_neg.
- The port's conductance with the NIC on is +0.81 to +1.19 mS at 100 MHz (the PMOS sources'
  output conductance at L 0.13u; `zin.re_ynic_100m_us`): about a fifth of the bench node's 5 mS.
  In (1,0,1) with the servo held the port's real admittance is positive from 1 kHz to 10 GHz at
  every corner (least +262 uS, ff_cold; row `test_port_g`).
- The cell is not yet a net gain to the node: with the NIC on the node holds 100 to 127 fF more than
  with no cell, so a receiver sees it as added capacitance that it partly cancels (summary).
- Measuring C_neg on a chip: run N0 (0,1,0), N1 (0,1,1) and N2 (1,1,1), each with a reset edge on
  the counter and its window opened after the state has settled, read the three counts and take

      C_neg / C_test = (1/N2 - 1/N1) / (1/N1 - 1/N0)

  with C_test the on-chip 2 x 400 fF MIM in series (200 fF nominal; through its switch 190.5 fF at tt,
  170.8 fF at the ff corners and 210.0 fF at the ss corners, `testmode.ctest_ff`: -14.6 % to +5.0 %
  of nominal;
  `python3 -m vescel.post testmode` does it from the counts and the .ac files). Error budget: the
  numerator is the difference of two nearly equal periods (|T2 / (T2 - T1)| ~ 7 at tt: the
  oscillator's Cosc and the port's C_off against C_neg), so one count in ~300 is ~2.4 % of the ratio
  and 1 % of N2's period ~7 %; N2's port CM sits 8 (ff_cold) to 22 mV (ss_hot) below N0's
  and N1's, which agree within 0.2 mV (`testmode.cm_mv_n0` to `_n2`: tt 13, ss_cold 21, ff_hot
  17 mV), at ~0.7 %/mV of the ratio; C_test's own spread enters C_neg directly. Against the .ac ratio the counts read
  63.0 % (tt), 143.8 % (ss_cold), 39.9 % (ss_hot), 133.2 % (ff_cold) and 9.9 % (ff_hot) off in
  this revision: the PMOS sources' larger conductance in N2 against N0 and N1 (design review RV10)
  makes the counts unusable at four corners until the next revision (signoff/pending).

## Figures

docs/datasheet_table.md holds every row at every corner with its limit and margin, the extracted
rows beside their schematic values, the printed design-review figures (C_off, Re Y_nic, R_neg,
loop details, oscillator frequencies), the power by block and the schematic's headroom table.
Plots (each footnoted with its run):

![C_neg versus frequency per corner, extracted](img/cneg.png)

![Bench node transimpedance, NIC on and powered down](img/node.png)

![Port model against the transistors](img/model.png)

![Test-mode counts per corner](img/testmode.png)

![Eye of the model node against the powered-down node and the transistors (`make eye`, core extracted; Long records)](img/eye_model.png)

![Core layout](img/core_layout.png)
