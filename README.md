# Vescel

Vescel is analog IP for IHP SG13G2: a floating negative-capacitance cell for the differential input
node of a 10 Gb/s-class optical receiver. A cross-coupled NMOS negative impedance converter (NIC),
its gates coupled to the opposite drains through MIM capacitors and a MIM load between its sources,
cancels about 150 fF of pad and ESD capacitance, so that the node's -3 dB bandwidth grows by 1.5 times
or more. A test mode measures the cell's own C_neg on chip: a relaxation oscillator runs on the port
in three states (test capacitor off, on, on with the NIC), a SystemVerilog counter counts each, and
the three counts give C_neg as a ratio to an on-chip 200 fF test capacitor.

## Block diagram

```
           VDD ──────────┬────────────────────────┬──────────────────────────────┐
                    ┌────┴─────┐            ┌─────┴────────────────────────┐     │
iref (50 uA) ──────►│  bias    │ vbn vbc ──►│ core (the drawn unit)        │     │
                    │ mirrors, │ vg  ──────►│ nic:  M1, M2 cross-coupled   │     │
nic_en ──┐          │ replica, │ vcm vbp ──►│       through Cc, gates on Rb│     │
osc_en ──┼─►[ctrl]─►│ vcm      │ vbota ────►│       CL between sources,    │     │
test_sel─┘ decode,  └────┬─────┘            │       cascoded sinks         │     │
           ordering      │ vbosc vbsv       │ cmfb: M5/M6 PMOS sources,    │     │
              │          │                  │       keepers, CM sense, OTA │     │
              │          │   servo ────────►│ sp sn (trim currents)        │     │
              │          │  (test states)   └──┬──────────┬────────────────┘     │
              │          ▼                    inp        inn ◄──► port ◄──► receiver node
              │     ┌─────────┐   tgate x2      │          │                 (bench: 200 ohm || 250 fF)
              └────►│  osc    ├─────────────────┤          ├── C_test: 2 x 400 fF cap_cmim,
                    │ Cosc,   │                            │   switched at the far plates (tgate)
                    │ comp.   ├─► clk ─► rtl/vescel_counter.sv ◄─ ref_clk ─► count, done
                    └─────────┘
```

One block a file: `xschem/nic.sch`, `cmfb.sch`, `core.sch` (nic + cmfb), `bias.sch`,
`servo.sch`, `osc.sch`, `tgate.sch`, `ctrl.sch`, netlisted by `make netlist`; `spice/vescel.spice`
is the level above them (ports `inp inn iref nic_en osc_en test_sel clk vdd vss`). The counter
is `rtl/vescel_counter.sv`; the figures are computed by the Python package in `python/vescel/`.

## Results

RESULTS_TABLE

## Use

Two commands set a fresh machine up (the chip machine's EDA tools, IHP SG13G2 under `$PDK_ROOT`)
and run, the first the main job, the second the tests:

    make setup tt      # the whole circuit at the typical corner: rise-time ratio and bandwidth ratio
    make setup test    # the Python known-answer tests and the counter's Icarus bench

`make signoff` runs the whole sign-off as CI does (`.ci/run` installs, builds from source, runs
`make test`, then `signoff run` on each configuration in `signoff/`). `make records` runs the long
records that CI does not (docs/records.md).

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
| 1 | 1 | 1 | count N2: enter it from (1,0,1) only, so that the servo has settled and holds | none |
| 1 | 1 | 0 | not allowed: the NIC stays off | |

The IP cannot see whether the receiver's node is there: `nic_en` with `osc_en` and `test_sel` low
needs it. The counter's use in a deck is described in `benches/counter.inc`.

## Documents

`docs/datasheet.md` (figures per corner, with the run that made them), `docs/review.md` (the design
review's findings and how each is handled), `docs/failures.md` (design failures, cause and fix),
`docs/records.md` (long records).
