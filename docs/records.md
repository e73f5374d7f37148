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

`signoff sim records/records.toml testmode --corner tt --samples 30` (every cell from its
schematic, the design of this revision, 23 Dec 2026, 07:27 to 08:14 UTC). 28 of the 30 samples gave
their three counts; two (samples 18 and 21) and the unperturbed tt run stopped on ngspice's
"time reversal ... in Icarus Shim VPI" (the counter's co-simulation cannot step back after ngspice
rejects a time step that an event has already reached: a failure, never a figure; the sign-off's
testmode bench on the extracted core ran all twelve counts at every corner). Over the 28:

| figure | mean | sigma | min | max |
|---|---|---|---|---|
| ratio_err_pct (row `testmode_ratio`, limit 15 %) | 21.0 | 25.6 | 0.24 | 92.3 |
| r_count (C_neg/C_test from the counts) | -0.524 | 0.174 | -0.728 | -0.050 |
| r_ac (the .ac ratio) | -0.651 | 0.006 | -0.663 | -0.635 |
| swing_mv (limit 100 mV) | 50.7 | 1.4 | 46.9 | 53.0 |
| count_min (limit 100) | 278.5 | 5.1 | 271 | 290 |
| N0 / N1 / N2 counts | 325 / 279 / 302 | 5.7 / 5.1 / 9.2 | | |

Failure: 11 of the 28 samples read the ratio more than 15 % off (17.6 to 92.3 %), while r_ac moves
by +-2 %: in the worst (samples 3 and 17) N2 counts within 3 of N1, so the oscillator sees almost no
C_neg in N2, and their N2 common mode sits 10 to 35 mV below N0's. The swing and the window rows
hold in every sample. The cause is not found yet (candidates: the held servo trim against the
mismatch when the oscillator's swing moves the source nodes, the CM difference between the states
under mismatch); open in signoff/pending (`testmode_mc`).
