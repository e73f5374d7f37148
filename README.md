# Vescel

Vescel is analog IP for IHP SG13G2: a floating negative-capacitance cell for the differential input
node of a 10 Gb/s-class optical receiver. A cross-coupled NMOS negative impedance converter (NIC),
its gates coupled to the opposite drains through MIM capacitors and a MIM load between its sources,
cancels about 150 fF of pad and ESD capacitance, so that the node's -3 dB bandwidth grows by 1.5 times
or more. A test mode measures the cell's own C_neg on chip: a relaxation oscillator runs on the port
in three states (test capacitor off, on, on with the NIC), a SystemVerilog counter counts each, and
the three counts give C_neg as a ratio to an on-chip 200 fF test capacitor. The core (NIC, sinks,
CMFB, load capacitor) is drawn by `layout/core.tcl` and signed off extracted.

## Block diagram

```
           VDD ──────────┬────────────────────────┬──────────────────────────────┐
                    ┌────┴─────┐            ┌─────┴────────────────────────┐     │
iref (50 uA) ──────►│  bias    │ vbn vbc ──►│ core (drawn: layout/core.tcl)│     │
                    │ mirrors, │ vgt ──────►│ nic:  M1, M2 cross-coupled   │     │
nic_en ──┐          │ vcm,     │ preb ─────►│       through Cc, gates at   │     │
osc_en ──┼─►[ctrl]─►│ one-shot │ vcm vbp ──►│       VDD via Rb, CL and MOS │     │
test_sel─┘ decode,  └────┬─────┘ vbota ────►│       caps on the sources,   │     │
           ordering,     │ vbosc vbsv       │       cascoded sinks         │     │
           settle timer  │                  │ cmfb: M5/M6 PMOS sources,    │     │
              │          │   servo ────────►│       keepers, CM sense, OTA │     │
              │          │  (test states)   └──┬──────────┬────────────────┘     │
              │          │   trp trn            inp        inn ◄──► port ◄──► receiver node
              │          ▼                      │          │                 (bench: 200 ohm || 250 fF)
              │     ┌─────────┐   tgate x2      │          ├── C_test: 2 x 400 fF cap_cmim,
              └────►│  osc    ├─────────────────┤          │   switched at the far plates (tgate)
                    │ Cosc,   │◄── senses inp/inn          │
                    │ comp.   ├─► clk ─► rtl/vescel_counter.sv ◄─ ref_clk ─► count, done
                    └─────────┘
```

One block a file: `xschem/nic.sch`, `cmfb.sch`, `core.sch` (nic + cmfb), `bias.sch`,
`servo.sch`, `osc.sch`, `tgate.sch`, `ctrl.sch`, netlisted by `make netlist`; `spice/vescel.spice`
is the level above them (ports `inp inn iref nic_en osc_en test_sel clk vdd vss`). The core's
layout is `layout/core.tcl` (Magic; `make layout` writes build/layout/core.gds, the drawn path
table build/layout/core_paths.txt and docs/img/core_layout.png, and checks the drawn matching
from the GDS with `layout/match.py`); its own sign-off configuration is `signoff/vescel_core.toml` (DRC, LVS,
C_neg extracted). The counter is `rtl/vescel_counter.sv`; the figures are computed by the Python
package in `python/vescel/`.

## Results

From `spec/table.md` of `signoff run signoff/vescel.toml` as `.ci/run` ran it on a clean clone of
2cdeaa4 with an empty HOME (24 Dec 2026, 16:32 UTC start, 86 minutes in all on this machine; verdict
SIGNOFF OPEN, and SIGNOFF PASS for `signoff/vescel_core.toml`: DRC, LVS and C_neg of the drawn core
at five corners and both supply ends). The core is simulated extracted from its layout and every
other cell from its schematic (the tool's status column says "on the schematic" for that reason),
except in the offset row, which the specification judges on the schematic: its bench runs every
cell from its schematic, the core too (`python/vescel/schematic.py`), at the five corners over 30
fixed-seed samples; its figure below is that schematic one (with the core extracted the same deck
gives -8.1 / +6.3 mV at ff_cold, its worst corner: the record `make offset-extracted`,
docs/records.md). What is not met is in `signoff/pending`: the cell still adds net capacitance to
the node (C_off, the net capacitance and the bandwidth against the bare node, project rows), the
drawn gate path and R_neg with the drawn paths (project rows), the test-mode ratio (the next
revision's), and the test mode over mismatch; per-corner values, limits and margins, the extracted
rows beside their schematic values and the design-review figures are in docs/datasheet_table.md.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| C_neg at 100 MHz, on extracted transistors | at least -180, at most -120 | -135.08 | fF | ff_hot vdd=1.32 | -162.07 | -135.08 | met on the schematic |
| largest deviation of \|C_neg\| from its 100 MHz value, 100 MHz to 3 GHz, on extracted transistors | at most 20 | 17.727 | % | ss_hot vdd=1.08 | 12.142 | 17.727 | met on the schematic |
| bench node -3 dB bandwidth, NIC enabled over powered down, core extracted | at least 1.5 | 1.7921 |  | ss_hot | 1.7921 | 1.918 | met on the schematic |
| bench node response peaking with the NIC enabled, core extracted | at most 1 | 0 | dB | tt | 0 | 0 | met on the schematic |
| smallest total node capacitance, 1 MHz to 10 GHz, NIC enabled, on transistors | at least 0 | 262.96 | fF | ff_hot | 262.96 | 362.98 | met on the schematic |
| 10 mV differential kick: largest deviation of the port voltage from its value before the kick, 15 to 20 ns later, as a share of the kick; normal and (1,0,1) states | at most 10 | 0.04558 | % | ff_cold | 0.021763 | 0.04558 | met on the schematic |
| common-mode feedback loop phase margin, on transistors | at least 55 | 114.93 | deg | ff_hot | 114.93 | 128.28 | met on the schematic |
| test-mode offset servo loop phase margin, on transistors | at least 55 | 92.666 | deg | ss_cold | 92.666 | 101.95 | met on the schematic |
| test-mode ratio C_neg/C_test from three counts against the .ac ratio, on transistors | at most 15 | 143.77 | % | ss_cold | 9.8614 | 143.77 | missed on the schematic |
| oscillator's peak-to-peak differential port swing in test mode | at most 100 | 53.015 | mV | ff_cold | 37.707 | 53.015 | met on the schematic |
| fewest oscillator cycles gated in one window, over the three counts | at least 100 | 234 |  | ss_cold | 234 | 371 | met on the schematic |
| differential DC offset at the port, NIC enabled, fixed-seed mismatch, on the schematic | at least -15, at most 15 | -8.5319 | mV | ff_cold, 3sigma of 30 samples | -8.5319 | 8.4222 | met on the schematic |
| supply power, NIC enabled, test mode off | at most 11 | 6.686 | mW | tt | 6.686 | 6.686 | met on the schematic |
| stretch: bandwidth extension of at least 1.8 | at least 1.8 | 1.7921 |  | ss_hot | 1.7921 | 1.918 | missed on the schematic (stretch) |
| stretch: differential short-circuit port noise current at 1 GHz, from .noise | at most 20 | 23.912 | pA/rtHz | ff_hot | 20.703 | 23.912 | missed on the schematic (stretch) |
| whole circuit from power-up: port step 10-90% rise time, powered down over enabled | at least 1.5 | 1.9152 |  | tt | 1.9152 | 1.9152 | met on the schematic |
| the same, at every corner | at least 1.5 | 1.8293 |  | ff_hot | 1.8293 | 1.9565 | met on the schematic |
| model's C_neg at 1 GHz against the transistors' at the same corner | at most 10 | 0.030383 | % | ff_hot | 0.0168 | 0.030383 | met on the schematic |
| failed checks of the self-checking counter bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| output bits still unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing DRC violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup or hold slack at the slow corner | at least 0 | 0.116 | ns | tt | 0.116 | 0.116 | met |
| worst setup or hold slack at the fast corner | at least 0 | 0.111 | ns | tt | 0.111 | 0.111 | met |
| net capacitance the cell adds to the node, C_off + C_neg at 100 MHz, extracted core; project row | at most 0 | 126.91 | fF | ff_hot vdd=1.08 | 100.16 | 126.91 | missed on the schematic |
| -3 dB bandwidth with the NIC on over the bare bench node's (no cell on the port); project row | at least 1 | 0.87497 |  | ss_hot | 0.87497 | 0.95111 | missed on the schematic |
| C_off, the port's capacitance powered down, extracted (architecture section 10); project row | at most 150 | 266.88 | fF | ss_hot vdd=1.08 | 260.4 | 266.88 | missed on the schematic |
| larger drawn gate path, Cc plate to M1's or M2's gates, with the fingers' own gate resistance in parallel; kit sheet values at the corner's resistor setting; project row | at most 5 | 8.3816 | ohm | ss_cold vdd=1.08 | 6.0714 | 8.3816 | missed on the schematic |
| difference of the two drawn gate paths with the fingers' share; project row | at most 1 | 0.44939 | ohm | ss_cold vdd=1.08 | 0.3185 | 0.44939 | met on the schematic |
| largest deviation of \|C_neg\| from its 100 MHz value, 100 MHz to 3 GHz, extracted core with the drawn paths' resistance; project row | at most 20 | 19.524 | % | ss_hot vdd=1.08 | 12.837 | 19.524 | met on the schematic |
| R_neg = Re(1/Y_nic) at 3 GHz, extracted core with the drawn paths' resistance; project row | at least -150, at most -30 | 11.885 | ohm | ff_hot vdd=1.32 | -88.321 | 11.885 | missed on the schematic |
| states of the pin sequence (power-up, N0, N1, N2 from N1 and from N0, (1,0,1), normal mode and back) that end latched or at a rail; project row | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| states of the pin sequence with osc_en high and no oscillation at their end; project row | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| smallest real part of the port's differential admittance in (1,0,1), servo held, 1 kHz to 10 GHz; project row | at least 0 | 262.43 | uS | ff_cold | 262.43 | 910.34 | met on the schematic |

## Use

Two commands set a fresh machine up (the chip machine's EDA tools, IHP SG13G2 under `$PDK_ROOT`)
and run, the first the main job, the second the tests:

    make setup tt      # the whole circuit at the typical corner: rise-time ratio and bandwidth ratio
    make setup test    # the Python known-answer tests and the counter's Icarus bench

`make signoff` runs the whole sign-off as CI does (`.ci/run` installs, builds from source, runs
`make test`, prints the schematic's headroom figures, the power by block and the extracted rows'
benches on the schematic for the datasheet, then `signoff run` on each configuration in
`signoff/`). `make records` runs the records that CI does not: the testmode bench on the schematic,
headroom, power by block, testmode-mc, the offset with the core extracted (`make offset-extracted`), and the port model's eyes against the powered-down node
and the transistors (`make eye`; docs/records.md).

The project needs `signoff`, the sign-off tool on the chip machine (`signoff help`). Its last line
is the verdict, and only **SIGNOFF PASS** is signed off: SIGNOFF OPEN means that everything that
failed is listed, with its reason, in `signoff/pending`, which CI prints.

## Modes

| nic_en | osc_en | test_sel | state | port load |
|---|---|---|---|---|
| 0 | 0 | x | powered down | receiver node |
| 1 | 0 | 0 | normal: NIC on | receiver node (required) |
| 1 | 0 | 1 | NIC on with C_test, oscillator off; the servo settles | none |
| 0 | 1 | 0 | count N0 | none |
| 0 | 1 | 1 | count N1 | none |
| 1 | 1 | 1 | count N2; entered from anything but a settled (1,0,1), ctrl runs the servo ~1 us first (0.75 to 1.6 us over the corners) and then starts the oscillator | none |
| 1 | 1 | 0 | not allowed: the NIC stays off | |

The IP cannot see whether the receiver's node is there: `nic_en` with `osc_en` and `test_sel` low
needs it. The counter's use in a deck is described in `benches/counter.inc`.

## Documents

`docs/datasheet.md` (figures per corner, with the run that made them), `docs/review.md` (the design
review's findings and how each is handled), `docs/failures.md` (design failures, cause and fix),
`docs/records.md` (long records).
