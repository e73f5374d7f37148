# Vescel datasheet

Floating negative-capacitance cell for the differential input node of a 10 Gb/s-class optical
receiver, IHP SG13G2, 1.08 to 1.32 V, -20 to 85 C: it cancels about 160 fF of the node's
capacitance (pads, ESD, the receiver's input), so that the node's bandwidth grows 1.6 to 1.7 times,
and it measures its own C_neg on chip in a test mode (an oscillator on the port and a counter).

Every figure here comes from one run: `signoff run signoff/vescel.toml` in `.ci/run` on a clean clone of 7b45677 with an empty HOME (23 Dec 2026, 15:53 UTC, 22 minutes in all; SIGNOFF OPEN), unless a line names another. The core (NIC, sinks,
CMFB, load capacitor) is drawn (`layout/core.tcl`) and simulated extracted from that layout
(capacitance only); the other cells (bias, servo, oscillator, switches, control) from their
schematics. The per-corner table with limits and margins, the extracted rows beside their
schematic values, the power by block and the headroom table are generated from that run
(docs/datasheet_table.md, by scripts/datasheet_table.py); the plots from the same run's data
(docs/img, by `make plots`: scripts/plots.py, scripts/eye_plot.py for the eye record, layout/png.py for the layout). What is not met is listed in `signoff/pending`.

## Summary (worst corner, extracted core)

| figure | value | limit |
|---|---|---|
| C_neg at 100 MHz | -162.8 to -165.3 fF | -180 to -120 fF |
| C_neg flatness, 100 MHz to 3 GHz | 17.6 % (ss_hot) | <= 20 % |
| bench-node bandwidth, NIC on / powered down | 1.61 (ss_cold) to 1.70 (1.606 to 1.697) | >= 1.5 (stretch 1.8: missed) |
| rise-time ratio from power-up, whole circuit | 1.64 (ss_cold) to 1.75 | >= 1.5 |
| port offset, 30 fixed-seed mismatch samples, 3 sigma | -4.9 / +5.4 mV | +-15 mV |
| supply power, NIC on, tt | 7.12 mW | <= 11 mW |
| port noise current at 1 GHz | 19.7 to 21.5 pA/rtHz | stretch <= 20: missed at three corners |
| test-mode ratio against .ac | 5.3 % (tt), 4.4 % (ss_hot), 13.5 % (ff_cold), 20.1 % (ss_cold) | <= 15 %: missed at ss_cold |
| drawn core area | 32,313 um2 (`signoff run signoff/vescel_core.toml` in the same CI run, figure core.area_um2) | |

## Pins

| pin | direction | function |
|---|---|---|
| inp, inn | analog | the port: the receiver's differential input node; common mode held at VDD - 0.36 V |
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
| power-up or `nic_en` rising | the gates are precharged for ~1 us; the node is ready 2 us after (the rise-time ratio is measured there; `gate_settle_mv` 0.44 to 0.53 mV from the gates' bias) |
| into N2 from anything but a settled (1,0,1) | `ctrl` runs the offset servo for its settle (~1 us at tt, 0.75 to 1.6 us over the corners), then starts the oscillator |
| into N2 from a settled (1,0,1) | the oscillator starts at once; the servo holds |
| into N0 or N1 | allow 1 us for the port CM before the count window opens |
| count window | the counter's reset release, 20 settle cycles, then 100 counted cycles of a 100 MHz reference (1 us) |

## How it works

M1 and M2 (`sg13_lv_nmos` 144u/0.13u, 2.7 mA each at tt) are cross-coupled through 3.5 pF MIM
coupling capacitors. Their gates sit at VDD through 3 MOhm of rhigh (from `vgt`, a CMOS driver that
is VDD with the NIC on and vss with it off), so each source settles at VDD - VGS1 with no bias node
that has to reach the supply. A 2.4 um MIM load CL joins the sources; each source has a cascoded
NMOS sink (2.6 mA; sink 720u/0.3u and cascode 240u/0.13u, sized for Vdsat so that each of the
four stacked devices keeps 50 mV over it at 1.08 V and 85 C; output resistance 3.7 to 5.5 kOhm) and
a threshold-tracking MOS capacitor on it, whose capacitance rises where the MIM's and the
junctions' fall, so that C_neg holds within 3 fF over the corners (-162.8 to -165.3 fF extracted).
PMOS sources (no cascode), most of the current fixed and the rest set by a 5-transistor OTA, hold
the port's common mode at VDD - 0.36 V (CMFB); 28 kOhm keepers hold it with the NIC off. When the NIC turns
on, a one-shot in the bias closes PMOS switches from VDD to the gates for about 1 us, so the gates
start at their bias and the 10 us Rb-Cc time constant costs no settling.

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
| port common mode | VDD - 0.36 V (the CMFB holds it 7 to 12 mV below vcm) |
| port load in normal mode | the receiver's node (the bench: 200 ohm in parallel with 250 fF) |
| supply power, NIC on | 7.12 mW at tt; 5.7 (ss_cold) to 8.5 mW (ff_cold) |

Power by block (operating point, NIC on, normal mode; `signoff sim records/records.toml
power_blocks` in the same CI run, schematic), at tt: core (NIC, sinks, CMFB) 6.41 mW, bias 0.41 mW,
servo 0.24 mW, reference current 0.06 mW, oscillator, switches and ctrl under 1 uW (all corners:
docs/datasheet_table.md).

## Mismatch

The port's differential offset over 30 fixed-seed mismatch samples at tt (row `offset`, NIC on,
normal mode): 3 sigma -4.9 / +5.4 mV against +-15 mV. The test mode over 30 fixed-seed samples at
tt (schematic, `make testmode-mc`, 23 Dec 2026, 15:13 UTC; Long records): all 30 samples gave
counts, and 11 of them read the ratio more than 15 % off (mean 19.6 %, sigma 24.6 %, worst 92.2 %)
while the .ac ratio moved +-2 %; swing (46.9 to 53.6 mV) and window (>= 271 counts) held in all.
The cause is the comparator's offset against the held servo's rest point, which unbalances the
oscillator's ramps in N2 alone (docs/failures.md). Open (signoff/pending, `testmode_mc`): on a chip,
read the three counts with care where N2 and N1 differ by only a few counts.

## Use notes

- With `nic_en` high in normal mode the receiver's node must be on the port: nothing in the IP can
  see it, and without a load the port's capacitance is C_off + C_neg.
- The port's conductance with the NIC on is +0.39 to +0.62 mS at 100 MHz (the PMOS sources' output
  conductance; `zin.re_ynic_100m_us`): about a tenth of the bench node's 5 mS. In (1,0,1) with the
  servo held the port's real admittance is positive from 1 kHz to 10 GHz at tt, ss_cold and ss_hot;
  at ff_cold it turns negative above 4.5 GHz, where the port is strongly capacitive and the test
  capacitor's series resistance, the state's only damping there, cannot match the NIC
  (signoff/pending, `test_port_g`).
- Measuring C_neg on a chip: run N0 (0,1,0), N1 (0,1,1) and N2 (1,1,1), each with a reset edge on
  the counter and its window opened after the state has settled, read the three counts and take

      C_neg / C_test = (1/N2 - 1/N1) / (1/N1 - 1/N0)

  with C_test the on-chip 2 x 400 fF MIM in series (200 fF nominal, +-10 % over the process;
  `python3 -m vescel.post testmode` does it from the counts and the .ac files). Error budget: the
  numerator is the difference of two nearly equal periods (|T2 / (T2 - T1)| ~ 7 at tt: the
  oscillator's Cosc and the port's C_off against C_neg), so one count in ~300 is ~2.4 % of the ratio
  and 1 % of N2's period ~7 %; the port CM of the three states is held within 8 to 13 mV (~0.7 %/mV
  of the ratio); C_test's own spread enters C_neg directly. Against the .ac ratio the counts read
  5.3 % (tt), 4.4 % (ss_hot), 13.5 % (ff_cold) and 20.1 % (ss_cold) off: met at three corners, missed
  at ss_cold (signoff/pending).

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
