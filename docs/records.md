# Long records

Records too long for CI (specification section 8), run by `make records` and written down here,
failures too. Figures come from the schematic netlists.

## Pin sequence N2 -> N1 -> N0 and back (DR9), `make pinseq`

Run: `signoff sim records/records.toml pinseq --corner tt` (benches/pinseq.sp), 22 Dec 2026,
schematic netlists. From a DC start in (1,0,1), 1 us a state; the differential port voltage over
each state (mean of its last 200 ns; largest and smallest over the state) and the port CM:

| state | pins | mean (mV) | max (mV) | min (mV) | CM (V) | reading |
|---|---|---|---|---|---|---|
| N2 | 1,1,1 | -0.06 | 21.7 | -21.9 | 0.70 | oscillating, 44 mV p-p |
| N1 | 0,1,1 | 0.17 | 182.8 | -105.1 | 0.82 | a 180 mV excursion as the NIC turns off, then oscillating |
| N0 | 0,1,0 | 0.08 | 21.0 | -20.7 | 0.82 | oscillating |
| N1 | 0,1,1 | 0.07 | 19.3 | -19.1 | 0.82 | oscillating |
| N2 | 1,1,1 | -1007.8 | 20.5 | -1024.1 | 0.69 | **latched**: the port sits at -1 V |

Failure: entering N2 straight from N1 latches the port. The servo was parked in N1 and goes
straight to hold in N2 (issue 5, case 2), so it never nulls the mismatch and the NIC's offset
current rails the port. Going down (N2 -> N1 -> N0) no state latched. The datasheet rule is that
N2 is entered from (1,0,1) only, after the servo has settled; the IP does not enforce it. A
version of `ctrl` that forces a settle in (1,0,1) (or lets the servo run for a fixed time on entry
to N2) would remove the rule; not built.

## Testmode over 30 fixed-seed mismatch samples (DR3, issue 5), `make testmode-mc`

Not run in this revision: the testmode bench does not yet give counts in the whole circuit (see
`signoff/pending`, testmode rows), so a mismatch record of it would record nothing. The normal-mode
offset over 30 fixed-seed samples is a sign-off row (`offset`), met at tt (datasheet).
