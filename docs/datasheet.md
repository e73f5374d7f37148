# Vescel datasheet

Floating negative-capacitance cell for the differential input node of a 10 Gb/s-class optical
receiver, IHP SG13G2, 1.08 to 1.32 V, -20 to 85 C. Every figure below comes from the schematic
netlists (xschem cells, estimated wire loads, kit junction areas): no block is drawn yet. The
per-corner table is generated from a named `signoff run` (docs/datasheet_table.md, by
scripts/datasheet_table.py); the plots from the same run's data (docs/img, by scripts/plots.py).

## Pins

| pin | direction | function |
|---|---|---|
| inp, inn | analog | the port: the receiver's differential input node (common mode held at 0.62 VDD) |
| iref | in | 50 uA reference current, sourced into the pin |
| nic_en, osc_en, test_sel | in, static CMOS | mode pins (README, Modes) |
| clk | out, CMOS | the test oscillator's clock, to the counter (`rtl/vescel_counter.sv`) |
| vdd, vss | supply | 1.08 to 1.32 V |

## How it works

M1 and M2 (`sg13_lv_nmos` 64u/0.13u, 2.5 mA each) are cross-coupled through 1.35 pF MIM coupling
capacitors, their gates biased through 600 kOhm from a replica-derived `vg`, with a 96 fF MIM load
CL between their sources and a cascoded NMOS sink under each source. Above the Rb-Cc corner
(0.2 MHz) the pair presents about -alpha (CL + the sources' parasitic capacitance) at the port, in
series with -2/gm. Cascoded PMOS sources, two thirds fixed and one third trimmed by a 5-transistor
OTA, hold the port's common mode (CMFB); 30 kOhm keepers hold it with the NIC off. In the test
states a slow offset servo steers a trim current difference into the NIC's sources; it settles in
(1,0,1) and holds while the oscillator runs. The relaxation oscillator (comparator with
hysteresis, steered current, Cosc) joins the port through two transmission gates; the test
capacitor is 2 x 400 fF MIM switched at its far plates.

## Use notes

- With `nic_en` high in normal mode the receiver's node must be on the port: nothing in the IP can
  see it, and without a load the port's capacitance is C_off + C_neg.
- Enter N2 (1,1,1) only from (1,0,1), held long enough for the servo to settle (tens of us): entered
  from N1 the servo holds a parked, unsettled trim and the port swings rail to rail (pin-sequence
  record, docs/records.md).
- The counter settles 20 and counts 100 reference cycles (100 MHz): C_neg / C_test =
  (1/N2 - 1/N1) / (1/N1 - 1/N0); `python3 -m vescel.post testmode` does it from the counts and
  the .ac files.

## Figures

See docs/datasheet_table.md for every row at every corner, with the printed design-review
figures (headroom, Re Y_nic, C_off, loop details, oscillator frequencies). Plots:

![C_neg versus frequency](img/cneg.png)

![Bench node transimpedance](img/node.png)
