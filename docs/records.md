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

Not run in this revision: the test-mode ratio row is still open (signoff/pending), and a mismatch
record of a ratio that misses at the typical corner would record the same miss. The normal-mode
offset over 30 fixed-seed samples is a sign-off row (`offset`), met (datasheet).
