# Vescel datasheet

Floating negative-capacitance cell for the differential input node of a 10 Gb/s-class optical
receiver, IHP SG13G2, 1.08 to 1.32 V, -20 to 85 C. The core (NIC, sinks, CMFB, load capacitor) is
drawn (`layout/core.tcl`) and every figure of the sign-off simulates it extracted from that layout
(capacitance only); the other cells (bias, servo, oscillator, switches, control) are simulated
from their schematics. The per-corner table is generated from a named `signoff run`
(docs/datasheet_table.md, by scripts/datasheet_table.py); the plots from the same run's data
(docs/img, by scripts/plots.py). What is not met is listed in `signoff/pending`.

## Pins

| pin | direction | function |
|---|---|---|
| inp, inn | analog | the port: the receiver's differential input node; common mode held at VDD - 0.36 V |
| iref | in | 50 uA reference current, sourced into the pin |
| nic_en, osc_en, test_sel | in, static CMOS | mode pins (README, Modes) |
| clk | out, CMOS | the test oscillator's clock, to the counter (`rtl/vescel_counter.sv`) |
| vdd, vss | supply | 1.08 to 1.32 V |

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

## Operating conditions and timing

| item | value |
|---|---|
| supply | 1.08 to 1.32 V, -20 to 85 C |
| supply power, NIC on, tt | see `power` in the table (7.1 mW at tt) |
| power-up to NIC ready | gates precharged for ~1 us after `nic_en` rises; the rise-time ratio is measured 2 us after the supply ramp |
| N2 (1,1,1) entered from N0, N1 or normal mode | the oscillator starts ~1 us later (ctrl's settle; 0.75 to 1.6 us over the corners) |
| N1, N0 | allow 1 us for the port CM to settle before counting |
| count window | 20 settle + 100 counted cycles of a 100 MHz reference |

## Use notes

- With `nic_en` high in normal mode the receiver's node must be on the port: nothing in the IP can
  see it, and without a load the port's capacitance is C_off + C_neg.
- The port's conductance with the NIC on is +0.4 to +0.7 mS (the PMOS sources' output conductance;
  `zin.re_ynic_100m_us`): about a tenth of the bench node's 5 mS.
- C_neg / C_test = (1/N2 - 1/N1) / (1/N1 - 1/N0) from the three counts; `python3 -m vescel.post
  testmode` does it from the counts and the .ac files. Its error budget: the numerator is the
  difference of two nearly equal periods (T2 / (T2 - T1) ~ 11 at tt, the oscillator's 0.5 pF Cosc
  and the port's C_off against C_neg), so one count in ~250 is ~4 % of the ratio and 1 % of N2's
  period ~11 %; the port CM of the three states is held within 9 to 16 mV (0.7 %/mV of the ratio).
  Against the .ac ratio the counts read 2.8 % (tt) and 6.3 % (ss_hot) off, and 22 % (ff_cold) and
  37 % (ss_cold) low at the cold corners (extracted core, clean-clone `.ci/run`, 23 Dec 2026,
  05:04 UTC): the row is open (signoff/pending).

## Figures

See docs/datasheet_table.md for every row at every corner, with the printed design-review
figures (C_off, Re Y_nic, R_neg, loop details, oscillator frequencies) and the schematic's headroom
table. Plots:

![C_neg versus frequency](img/cneg.png)

![Bench node transimpedance](img/node.png)

![Core layout](img/core_layout.png)
