# Design failures

Each block keeps its design failures here: cause and fix. Append, never rewrite.

## servo (test-mode offset servo) and ctrl

- **Tail-pair trim out of the OTA's reach (paper).** A PMOS differential pair with a tail needs its
  gates near vdd - V_DSsat - V_SG, about 0.28 V at ss_cold, below the output range of a 5T OTA whose
  inputs sit near the port CM. Fix: the sn trim is a fixed 8:1 mirror of a 10 uA PMOS diode (vref),
  the sp trim is the same device driven by the integrator (vc); balanced when vc = vref; vref
  = vdd - V_SG tracks the supply, and the port CM is divided to 0.455 V so the NMOS OTA reaches it.
- **Port offset left by the 5T OTA: -11 mV with no mismatch, -15 mV at 50 uA (tt).** The kit's
  NMOS has gm/gds of only 30 to 70 in weak inversion even at L = 8 um, and the OTA's diode node sat
  0.24 V above its output, so the OTA's systematic offset (0.24 V / gain) reached the port. Fix: the
  PMOS mirror at the current density of the reference diode (w 0.15u, l 10u), so the diode node tracks
  vref = the balanced output; input pair w 1u l 8u (longer for r_o, narrower for V_GS, which gives
  M1B its V_DS at ss_hot). Residual now -5.6 to +3.4 mV at +-50 uA at every corner.
- **Phase margin 63 deg at ff_cold (G 25 uS, 450 fF).** A 120 fF sense capacitor across the divided
  inputs put the sense pole near 2 MHz, beside the OTA mirror pole. Fix: capacitor removed (the
  divider and the OTA gates still low-pass the sense); 73 deg there, 78.7 deg worst over the matrix.
- **Park switch drawn with en and enb swapped** (it would have parked while running). Caught by
  reading the netlist before the first run; fixed.
- Bench note: the loop's .op fails silently at ff_cold (port voltage 7.9 V) unless vc gets a
  `.nodeset` near vref; check the op's port voltage in every .ac run.

### Issue 7 (servo and ctrl)

- **Parked servo unbalanced after the bias was off (the record's latch N1 -> N2).** With the hold
  capacitor referred to vdd, `vc` was parked at the floating `vref` (about vdd - Vth): entering N2
  from N1 held MTP off, 86 uA one-sided, and the port went to -1 V. Fix: CH referred to `vref`, so
  a parked servo is balanced whatever the bias did; `ctrl` enforces a settle (below).
- **Servo too slow to settle.** 78 nA on 5 pF: 16 mV/us, UGF 10 to 57 kHz, ~50 us from a 20 uA
  offset at tt. Fix: tail and loads 9x (two steps), UGF 83 to 183 kHz, PM 88 to 96 deg.
- **Settle timer 80 times too slow.** RST drawn with `b=40`, which the kit's rhigh model reads as
  about 80 times the resistance (2 ms). Fix: `b=0`; the timer then shortened with the faster servo
  (RST 680 um: about 7.5 us at tt).
- **The integrator trimmed the NIC in normal mode.** The faster amplifier, active whenever the NIC
  is, reached `vc` through the hold switch while the park switches also held `vc` on `vref`: the
  loop worked against the bench and the node's capacitance went to -4.5 pF near 1 MHz
  (`cnode_positive`). Fix: the hold switch's gates are `nand(en, holdb)` and its complement, so the
  integrator reaches `vc` only while the servo runs.
- **An L = 2 um inverter on the timer's ramp left the operating point unsolved** in some runs
  (ngspice "timestep too small", every node NaN). Fix: minimum L.
- **Bench: pinseq aborted runs counted as passes.** The first cut printed `latched = 0` after the
  transient had stopped, judging every state on stale data. Fix: each state's end is checked to
  1 ns; on a miss the deck prints an error and no figure.
- **Servo and settle timer too slow for the pin sequence in CI.** UGF 100 to 225 kHz (2.3 uA tail,
  M1 4u/8u, CH 5 pF): ctrl waited 3.8 us at each N2 entry and the pin sequence needed ~14 us of
  transient (7.6 min at tt on the schematic, over 30 min on the extracted core in CI). Fix: tail 4x
  (MT 3u/2u), CH 2.5 pF, M1 4u/4u, M2 4.5u/2.5u: UGF 0.59 to 1.43 MHz, PM 79 to 93 deg; timer RST
  184 um with CST 2.5 pF (1.0 us at tt, 0.75 to 1.59 us over the corners, 2.1x the servo's settle
  at ss_hot); shorter fixed states and reltol 1e-3 in the bench: ~5.2 us of transient, 7.8 min
  on the extracted core at tt (scratch configuration, schematic for the other cells).
- **More tail current with M1 at 4u/8u bought little:** the pair went into strong inversion (0.38
  to 0.46 MHz at ss_hot), its gates put the sense pole near 3 MHz, and PM was 65 deg at ff_cold at
  8x the current. Fix: M1 4u/4u. A wider pair (8u/4u) pulled more tail current and PM fell to 59
  deg at ss_cold: kept at 4u/4u.
- **The mirror pole with M2 at L = 10 um:** 18u/10u at the new current gave PM 62 deg at ff_cold.
  Fix: L = 2.5 um at the same density (about 9 deg more).
- **Size comments drifted from the devices:** servo.sch still gave the first cut's 680 nA and 7 uS
  after the tail steps, and ctrl.sch's header said "RST 6 MOhm, 16 us" against a 340 um resistor
  with a 3.7 us timer. Fix: rewritten from the operating point.
- **The faster servo left the operating point of (0,0,1) unsolved at ss_cold (extracted core;
  clean-clone `.ci/run`, 23 Dec, 04:24 UTC):** the testmode bench's .ac part and the cc_own_drain
  fault's zin run at ss_cold stopped on "Transient op failed, timestep too small", so the three
  testmode rows had no value and the fault was not judged. With the servo off its mirror node and
  output floated (tail off); the re-sized devices tipped the solver. Fix: PMOS pull-ups MOA/MOB on
  da and vo while en is low; both runs then solve (fault: C_neg +162.9 fF, caught).

## counter (rtl/vescel_counter.sv, benches/counter.inc) and Python figures (python/vescel)

- **d_cosim paths with capitals are not found, and ngspice then hangs.** ngspice lowers the case
  of the d_cosim model's string parameters: `$ROOT` reached libvvp as `$root`, and a test path
  `/tmp/cnt/UP/...` as `/tmp/cnt/up/...` ('Unable to find module file', 'Unable to open input
  file'); with no image the run did not end (killed after 60 s) and every output stayed 0. Fix:
  counter.inc passes no `lib_args` (ivlng.so loads ivlng.vpi from the code-model folder compiled
  into it, /usr/local/lib/ngspice, which `make rtl` checks holds the file), and the image path is
  `$ROOT/build/rtl/vescel_counter`, which signoff replaces and copies into the run folder as
  `./cosimNNN` (seen in run.sp). Benches check that `done` rose.
- **Reset test counted 17 unknown outputs on a correct counter.** The bench's monitor sampled the
  outputs in the same time step as the asynchronous clear, before its non-blocking update.
  Fix: judging starts 0.1 ns after the first reset's fall and samples on every output change and
  every ref clock edge; 0 unknown outputs since. Planted slips checked against the bench:
  window one cycle long (17 failures), settle one short (9), `done` not reset (44, 1 unknown),
  `count` not reset (16, 16 unknown).
- **R_neg at 3 GHz off by 0.7% on a 20-a-decade sweep.** 3 GHz is on no `dec` grid through
  100 MHz (and `ac dec 20 1e6 3e9` fits its end: 19.84 points a decade, 100 MHz off the grid);
  linear interpolation in log f of a 1/f^2 quantity (Re 1/Y of a parallel G-C) misses by 0.7%.
  Fix: spot values by a cubic in log f through two points each side (1.7e-4 ohm of 2.50 ohm now),
  the -3 dB crossing and the peak on the same cubic (peaking within 0.9 mdB of the closed form,
  was 19 mdB low from the grid's largest point), and a 2% slack on "20 points a decade".
- **Known-answer tolerances of 1e-6 failed.** wrdata keeps nine significant digits and
  Y_on - Y_off loses about three more against the bench's 5 mS: Re Y_nic came out 4.5e-6 uS off.
  Fix: tolerances of 1e-3 fF, 1e-3 %, 1e-4 uS in tests/cases (the rounding, with margin).

### Issue 8 (counting bench)

- **The counter's co-simulation stopped on "time reversal ... in Icarus Shim VPI" as done rose**
  (mismatch record at tt: sample 18 in N0, sample 21 in N2 and the unperturbed N2, at about
  1.285 us; earlier the ff_cold N2 run of the higher-gain CM loop variant above). Cause: d_cosim
  runs Icarus only after SPICE has accepted a step; when Icarus made an output more than the cosim
  delay (10 ps) before the step's end, d_cosim cut the step back to delay/3 after the output, SPICE
  rejected that shorter step too (truncation error) and accepted one that ended before the output,
  and Icarus cannot go back ("XSPICE time is behind vtime"). It stops the same with the dac bridges
  removed, so the count's feedback into the analog solution is not the cause. Fix
  (benches/counter.inc): the cosim output delay 1 ns, above the bench's tmax of 100 ps, so no step
  is cut for the counter; count and done reach the analog side 1 ns late, after the window; the
  input bridges keep 10 ps, so what is counted does not change. The runner also fails a run on
  d_cosim's own time and queue messages (tests/test_testmode.py). Checks (scratch decks of the
  mismatch record's inputs, schematic, 23 Dec 2026): the three runs end clean with 333, 312 and
  309 counts; sample 1 gives 328 / 281 / 310 as before; `signoff sim signoff/vescel.toml testmode
  --corner tt` (core extracted) gives 306 / 265 / 302, the clean-clone run's counts.

## osc (test-mode relaxation oscillator) and tgate

- **Allstot comparator (diode + cross-coupled PMOS loads, alpha 1.5) too slow: t_d 0.95 ns, Vh only
  10.6 mV (tt).** Its off-side node swings to the rail and must come back before the output stage
  (PMOS/NMOS-mirror class AB) turns over; N0 ran at 196 MHz with 88 mV p-p. Fix: linear
  resistor-loaded stages (rppd, bounded 0.2 V swing) with the hysteresis set by a current I_h
  steered into the first stage's loads (Vh = I_h/gm), not by a latch.
- **Hysteresis fed back from the CMOS logic, H-bridge switched by the logic: t_d 0.6 to 0.85 ns.**
  The 5T converter and two inverters sat inside the loop, each ~100 to 200 ps on the slow edge of
  the stage before. Fix: the I_h pair and the current steering are both driven straight from the
  third CML stage (sa/sb); the steering is an NMOS pair sinking 2I against fixed PMOS sources of I
  on each pin, so no PMOS switch needs full swing; the 5T and inverters now only make `clk`.
  N0 went from 180 to 243 MHz, swing at the osc pins from 97 to 71 mV p-p (tt).
- **98 uA drawn with en low.** The parked 5T output (pulled low) fought its own PMOS mirror through
  the unbiased input pair. Fix: park that node high (its mirror is then off) and gate the first
  inverter as NAND(cd, en); off current now 0.08 uA (tt, op).
- **Stalled in N2 on the real port (+-15 mV, never reached Vh).** Designed on a stand-in port
  of ~33 uS; with the NIC on the port holds 115 to 165 uS, so I/G (8 uA) was below 2 Vh and the
  ramp went exponential. The ratio error grows as G^2 / (f^2 C2 |C_neg|), whatever I and Vh are
  (x = Vh G / I = G / (4 f C)). Fix: I 8 -> 25 uA (I/G >= 150 mV against Vh ~25 mV), Cosc
  150 -> ~780 fF to keep 100-400 MHz, CML stages 4 kOhm/100 uA -> 2 kOhm/200 uA for a shorter
  delay. tt (scratch, /tmp/osc2): N2 260 MHz, 45 mV p-p; ff_cold N0 338 MHz; ss_hot N2 189 MHz.
- **Sink and sources unbalanced by 19 uA at I = 24 uA: the port CM fell to 0.24 V in N0/N1.**
  The sink was one w=9.6u device against the w=2u vbosc diode (narrow-width and Vds error, 68 uA
  for 48); only the keepers (67 uS CM) hold the CM with the NIC off. Fix: sink and sources as
  m-units of the diodes they mirror (w=2u l=1u, w=5u l=1u): 53.3 uA against 2 x 27.4 uA (tt, op).
- **The tgates' R_on (m=4, ~950 ohm a side) bends r_count.** With Cosc on the far side of R,
  the half-period is 2 C Vh / I - 2 R Cp^2 / C: not linear in the port's Cp; estimated 21% ratio
  error at m=4 with the new Cosc, 4% at m=8. Fix: m=12 (~2.5% estimated); costs ~10 fF more
  differential C_off in normal mode.

### Issue 7 (oscillator and test-mode bench)

- **The counter counted nothing: its reset was held low from t = 0** and the oscillator-side half
  never saw an edge. Fix: rst_n starts high, falls at 1 ns and rises later.
- **Wrong-sign counts (261/265/304 at tt).** The port CM differed between N2 (CMFB) and N1/N0
  (keepers and the oscillator's source/sink difference of ~3 uA), and the oscillator's frequency
  moves ~0.12 %/mV with the CM. Partly fixed: the CMFB now holds the CM within 10 to 20 mV of vcm.
- **11 % over-cancelled counts:** the comparator and Cosc sat behind the ~320 Ohm switches. Fix: the
  comparator senses at the port through its own switches, which carry no current; Cosc on the port
  pins with its far plates switched near vss.
- **Three CM loops inside the oscillator failed:** an OTA on the source gate slewed from vdd for
  0.3 us while the sink pulled the port to 0.04 V; an NMOS trim into the source mirror could not
  reach below its tail at a high CM; a PMOS trim integrator was too slow at 0.5 uA and rang at
  ~1 MHz at 2 to 10 uA. None is in the design.
- **The test-mode ratio read 11 % low at tt and 23 % low at ff_cold (schematic, `signoff sim
  records/records.toml testmode`, 23 Dec):** N0 and N1 sat 35 mV (tt) and 18 mV (ff_cold) above
  N2's CM, from the oscillator's source/sink difference through the 14 kOhm keepers; pulling N0/N1
  down 44 mV with ideal sinks moved N0 and N1 by -2.7 and -2.5 % (scratch decks). In r_count, whose
  terms are differences of nearly equal periods (T2/(T2 - T1) ~ 11 at tt), that is ~0.7 %/mV. An
  ideal -0.5 mS across the port in N2 moved N2's count by one (within the count's quantisation), so
  the NIC's conductance was not the cause. Fix: a CM loop in the oscillator (MCA/MCB on vcm and the
  port's CM, steering part of the PMOS mirror's reference current; gain ~4, no slewing node): N0/N1
  within 9 to 16 mV of N2. Its first cut had MCB's drain at vdd and read 20 mV low from DIBL (N0/N1
  13.6 mV below N2, tt over-read by 22 %); MCB now works into a diode at MPB's density (MCD). With
  it (schematic): tt 0.9 %, ss_hot 4.2 %, ff_cold 24.2 %, ss_cold 44.0 %: the cold corners still
  read N2 slow, cause not found yet (signoff/pending).
- **The counts depend on the simulator's tolerance at the 1 % level:** at tt (schematic) reltol
  1e-3, 1e-4 and 1e-5 gave N0/N1/N2 = 342/291/314, 332/284/309 and 329/283/306, r_count -0.491,
  -0.560 and -0.538. The port's CM (~0.9 V) sets the truncation tolerance of a 40 mV differential
  ramp. Fix: trapezoidal integration at reltol 1e-3 in the bench: counts within 1 % of gear at
  1e-5, all three states alike (r_count -0.528 against -0.538), and 2.5 times fewer time points
  than gear at 1e-4 (6.5 minutes a corner on the extracted core against 17).
- **A CM loop of higher gain did not reach the cold corners (scratch copy, schematic, 23 Dec):**
  with all of the PMOS mirror's reference current through the loop (MCA/MCB 40u/0.5u, 50 uA tail,
  gain ~7), N0/N1 still sat 11.3 mV above N2 at ss_cold and the ratio read 38.7 % (38.7 against
  44.0 %): the residual is the CMFB's own offset (it holds N2's CM 8.6 mV below vcm at ss_cold),
  not the loop's gain, and the CM accounts for under a third of the cold corners' error. Not taken.
  The same variant stopped N2's run at ff_cold on "time reversal ... in Icarus Shim VPI": the
  counter's co-simulation cannot step back, so a time step that ngspice rejects after an event has
  reached Icarus ends the run (a failure, never a figure). The design as signed off ran all twelve
  counts of each clean-clone run without it. Cured in issue 8 (the counting bench's cosim delay,
  counter section).

### Issue 8: the test mode under mismatch (`testmode_mc`, open)

Scratch runs of the testmode bench on the mismatch record's samples (every cell from its
schematic, tt, the record's fixed seeds; 23 Dec 2026). Device groups were switched out of the
mismatch with a scratch copy of the kit's model files whose draws stay in sequence (the kit's
own `mm_ok=0` skips a draw and so changes every later device's).
- **The ratio read 26 to 92 % off in some samples (samples 3 and 17: N2 within 3 counts of
  N1).** Cause: only in N2 the oscillator's two ramps are unequal: clk's duty is 0.66 (sample 3)
  and 0.36 (sample 17) against 0.48 to 0.51 in N0/N1 and 0.51 to 0.54 in the good samples. The
  oscillator centres the port on its comparator's offset (sample 3 +8.8 mV, sample 17 -13.4 mV;
  0.02 mV without mismatch), while the servo, held, left the NIC's rest point elsewhere (sample 3
  -7.3 mV); in N2 the NIC's conductance across that gap (estimated ~0.5 mS from the duty; the
  keepers' ~40 uS in N0/N1) is a DC current against the +-25 uA ramps. The period grows as
  1/(1 - x^2) with x = 2 duty - 1, in N2 alone, and r_count multiplies N2's error by about 11.
  Over the 28 samples, every sample with the comparator's centre 8 mV or more from the servo's
  rest point failed (26 to 92 %), every one under 3 mV read 11.3 % or better. Bisection (sample 3,
  N2's frequency, 307.7 MHz without mismatch, 286.3 MHz with all): osc alone 302.8, osc and servo
  291.6, osc and NIC 296.6, everything but osc 302.9 MHz; the comparator's preamplifier alone
  carries most of the offset (8.7 -> 2.1 mV without its mismatch).
- **Three attempts at a duty-cycle loop in the oscillator, none taken:** (1) sa - sb filtered
  (2 x 125 kOhm rhigh, 400 fF) steering a pair (16u/0.5u, 64 uA tail) on outp/outn: sample 3
  88.4 -> 3.4 %, sample 17 92.3 -> 14.2 %, sample 1 0.24 -> 1.6 %; the cold corners not run.
  (2) A charge pump on u (10 uA into 2 pF) driving a +-15 uA correction pair: sample 3 1.35 %,
  sample 17 3.99 %, sample 6 3.78 %, tt without mismatch 0.64 %; but ss_cold 31.5 -> 37.3 % and
  ff_cold 17.0 -> 20.4 % on the schematic: the added stage costs about one count in N2 at the cold
  corners even with the pump disabled (an ideal 15 fF in its place did not), so its standing current
  on outp/outn is the suspect (not confirmed). (3) A balanced pump steering into a dump node held
  the duty equal but read +10.8 / -10.4 % on samples 3 and 17, and its operating point failed at
  ss_cold. Next: a correction that does not load outp/outn at the cold corners, or the comparator's
  offset cut at its source (a larger preamplifier pair), and the servo's residual.

## core (nic, cmfb), bias and the top level

- **C_neg read positive at first; the powered-down state railed the port.** The exploration's
  powered-down run left the CMFB sources on with the sinks off. Fix: `en` low pulls the PMOS gates
  to vdd (cmfb) and vg, vbn, vbc, vbota to vss (bias), so that M1/M2 are off and CL is not across
  the port.
- **The CMFB could not reach its set point (port CM 0.58 V for 0.75 V).** With M5/M6 driven
  wholly by the 5T OTA, the OTA's output had to sit near 0.2 V, below its NMOS pair's source. Fix:
  M5a/M6a fixed from vbp, M5b/M6b (about a fifth of the current) trimmed by the OTA.
- **vg from the replica was undefined.** A replica M1 diode on a cascoded current-sink replica leaves
  the replica's source node at whatever the output conductances make it. Fix: the replica's source
  goes to a resistor (Rr), so V(sp) = 100 uA x Rr and vg = V(sp) + VGS(M1).
- **Sinks in triode at tt (headroom -106 mV), Re Y_nic -100 uS, the (1,0,1) kick running away
  (4332 %).** The sinks' Vdsat and the vg switch's 0.2 V drop left V(sp) near 0.31 V. Fixes: wider
  sinks, a wide switch in the vg branch, Rr raised, and a vbc that tracks the cascode's VGS (a
  diode at the cascode's current density over a 15 kOhm resistor setting the sink's VDS).
- **C_neg spread -131 to -318 fF across corners.** With the cascode in triode at ss_hot the sinks'
  large drain capacitance reached the source node and added to CL. Fix: the tracking vbc keeps the
  cascode saturated; CL re-centred (74 fF): -131 to -177 fF over the four corners.
- **CMFB phase margin 51 deg at tt, 49 deg at ff_cold.** No dominant pole, and the 100 kOhm sense
  resistors with the OTA's gate made a pole near 100 MHz. Fix: 2 pF from the OTA output to vdd;
  sense and keeper resistors 30 kOhm each (33 uS differential together, inside the 25-40 uS
  budget); a smaller OTA input pair. 58 to 116 deg over the corners.
- **The loop-gain benches read a loop gain of -1 (servo).** The bench harness's 1 A AC Norton
  source was still on in the loop-gain runs. Fix: the harness's AC stimulus is a parameter, 0 in
  the cmfb and servo benches.
- **Node capacitance negative below about 5 MHz (cnode_positive, open).** Near the Rb-Cc corner the
  gate coupling's phase turns the source node's conductance into a negative susceptance at the
  port, which scales as 1/Rb; with Rb 600 kOhm it is -20 uS at 1 MHz. A larger Rb (2.4 MOhm gave
  -0.6 pF, 9.5 MOhm +33 fF at 1 MHz) helps at the cost of area and start-up time; not yet fixed.
- **Icarus runs once per ngspice process.** A testmode deck with `reset` between the three counts,
  and one with three counters, both stopped ("This VVP simulation has already run and can not be
  reused", then a hang). Fix: one counter and one transient that steps the pins N2 -> N1 -> N0,
  resetting the counter at each step.
- **Re Y_nic +0.56 mS: the test oscillator stalled in N2.** The PMOS sources (L 0.2 um, 2.5 mA) had
  about 1.2 mS of output conductance a side, all of it in Y_on and none in Y_off. Fix: cascoded
  sources (M5c/M6c, gate from a diode at their current density over a 25 kOhm resistor), room
  made by lowering vcm to 0.62 VDD: Re Y_nic 70 to 130 uS. Still above the +-40 uS budget.
- **The cascode first made it worse (0.66 mS) and the CMFB margin fell to 46 deg.** At a port
  CM of 0.80 V the two PMOS had 0.40 V and the cascode sat in triode; with the cascode working,
  the loop gain and the port's CM pole moved. Fixes: vcm 0.62 VDD and wider M5a/M5c; the OTA at
  10 uA, 3 pF with a 5 kOhm zero at its output.
- **Gate pull-down switches put Cc on the port: C_off 360 fF.** Switches that tied the NIC's gates
  to vss with the NIC off (to turn M1/M2 off in ns rather than through Rb Cc, 0.8 us) hung the
  1.35 pF coupling capacitors from the port pins to ground. Fix: a 15 kOhm resistor in series with
  each switch: the gates still fall in about 20 ns, and the port sees Cc only through 15 kOhm
  (about 4 fF differential at 100 MHz).
- **The counter's Icarus process also dies on a second analysis in the same run** ("This VVP
  simulation has already run and can not be reused" after an .op or .ac before the .tran).
  Fix: the testmode bench is a command that runs two decks, .ac and .tran, each its own process.
- **The counter counts nothing when fed from the circuit's clk (fixed with RV6).** In the testmode bench the
  oscillator runs (260 MHz, clean 40 ps edges in N2 at tt) but the d_cosim counter's outputs stay 0
  and done never rises; with an ideal pulse in place of the circuit's clk the same deck counts 250.
  d_cosim cannot abandon a timestep; the run also reports an Icarus shim time reversal. Tried:
  cosim delay 100 ps, irreversible=1: no change. Fixed with the first cut's review (RV6): the
  reset held low from t = 0 gave the cosim no edge, so the oscillator's clock domain stayed unknown;
  rst_n now starts high, falls and rises after t = 0 (benches/counter.inc), and every count since
  has come from the circuit's clk. The time reversal is the issue 8 entry of the counter section.
- **The noise bench's measure found nothing:** ngspice's `meas` does not read a .noise plot. Fix:
  the noise analysis runs at the one frequency, 1 GHz, and the deck prints that point.

### Issue 7: the core re-sized for 1.08 V (scratch decks on the schematic netlists, `signoff sim` runs named in docs/review.md)

- **A vg replica cannot reach the gate bias at ss_cold.** With sp about 0.35 V and VGS1 about
  0.65 to 0.7 V at ss_cold, vg must sit at 1.0 to 1.05 V, inside 0.03 to 0.08 V of VDD = 1.08 V:
  the replica's PMOS source leaves saturation (RV1: vg = VDD - 0.07 V in the first cut). Fix: the
  gates take VDD itself through Rb (from `vgt`, a CMOS driver that is VDD with the NIC on and vss
  with it off); sp = VDD - VGS1 sets itself and vcm = VDD - 0.3 V follows the supply.
- **Gates held at VDD with the NIC off put CL across the port.** Tying Rb straight to VDD left
  M1/M2 on in power-down: the source nodes and CL hung on the port, C_off 470 fF. Fix: Rb's far
  end is `vgt`, pulled to vss with the NIC off.
- **The PMOS source cascode does not fit beside a sink cascode at 1.08 V (RV1).** Five devices
  needed about 1.04 V of Vdsat; removing the cascode took the PMOS sources from -65..-126 mV of
  headroom to +46..+74 mV, at the cost of their output conductance on the port (Re Y_nic
  +350 to +590 uS, against +-40 uS planned; docs/review.md, RV2 row, says why it is harmless).
- **The servo's trim devices on the source nodes made C_neg fall with frequency.** The 32u/1u trim
  PMOS (with their gate nodes' RC through Cgd) hung on sp/sn: removing them took the tt flatness
  from 17.8 % to 12.7 % in a scratch run with an ideal CL. Fix: the trim current enters at the sink
  cascodes' sources (trp/trn), where the cascode hides it; the nic exports trp/trn.
- **The precharge ended before the port CM had settled.** The first one-shot (~0.3 us) let the
  gates go while the CMFB was still slewing the port CM up; Cc carried the step onto the floating
  gates: 1.63 V at 0.3 us, 190 mV off at 2 us (power bench, tt). Fix: the one-shot lasts ~0.7 us
  (Cd 28u x 28u): gate_settle_mv 0.72 to 0.89 over the corners.
- **Cascodes in triode at the slow corners spread C_neg and its roll-off.** With the sink cascode
  near triode, the large capacitance behind it (sink drain, trim devices) reached sp: C_neg spread
  -114..-175 fF, flatness 29 % at ss_hot. Lower x (Rx), a 0.2u cascode at 17 uA/um and 18u sink
  fingers left the cascode +29 mV and the sink +3 mV at ss_hot: the room is not there (sp = VDD -
  VGS1 = 0.44 V, and PSP's Vdsat is about 0.15 V a device even in weak inversion; pending,
  `headroom`).
- **C_neg spread -124 to -176 fF over the corners with the cascodes saturated.** cap_cmim is +-10 %
  (wcs at ss, bcs at ff) and the junctions on the source nodes move the same way, so the window
  (a ratio of 1.5) was full. Fix: a threshold-tracking MOS capacitor on each source node (gate on
  sp, 96u/0.2u): V(sp) = VDD - VGS1 sits near its threshold, so it is nearly off at ss_cold and
  inverted at ff_cold, against the MIM: -135 to -141 fF on the schematic, -154 to -159 fF extracted.
- **The sinks' output resistance stays near 4.5 to 12 kOhm (RV2 asks >= 50 kOhm).** At 0.2 V a
  device, PSP gives gds/ID ~ 1/V near Vdsat: the cascode gains only 10 to 20. Fix for the row it
  threatened (`cnode_positive`): Rb 1000 um of rhigh (~3 MOhm), tau ~7 us, nine times the first cut;
  the low-frequency term -G_n/(w^2 tau) then stays above -100 fF at 1 MHz.

- **Headroom at ss_hot (RV1), issue 7, second pass (schematic, `signoff sim records/records.toml
  headroom` and the zin bench in scratch copies, 23 Dec 2026).** Three attempts:
  (1) the sink cascode taken out (three devices: sink +220 to +515 mV): the sink's own 0.75 kOhm
  on the source node, turned by Rb-Cc into negative node capacitance, took `cnode_min` to -225 fF
  (ss_hot) and -769 fF (ff_cold): not taken, the cascode stays for RV2.
  (2) Wider sink and cascode at the same current (PSP's Vdsat at 2.5 mA, ss_hot: 360u/0.5u 0.196 V,
  720u/0.3u 0.155 V, 1080u/0.3u 0.147 V; cascode 160u/0.2u 0.186 V, 240u/0.13u 0.161 V): with a
  1080u/0.3u sink every device kept +52 mV, but the sink's drain capacitance on trp lowers the
  cascode's impedance at GHz and the flatness at ss_hot went from 17.2 % to 19.8 % (schematic):
  not taken. (3) Taken: sink 720u/0.3u (40 fingers), cascode 240u/0.13u (32 fingers), the bias
  replicas re-scaled to the same densities, Rx 13.2 um (vbc splits ss_hot's room evenly) and vcm
  16 mV lower (Rc 22.5 um) for the PMOS sources: every stacked device >= +50 mV at every corner
  (ss_hot: sink +50.2, cascode +54.3, PMOS +58.6, M1 +82.6), flatness 17.8 % at ss_hot on the
  schematic. The cascodes' extra drain capacitance on sp/sn is taken from CL (4.5u -> 2.4u
  square). With Mk cut to 84u as well (C_neg -153.9 to -157.2 fF extracted) the bandwidth ratio fell
  to 1.579 at ss_cold (target 1.6; the larger cascode alone costs ~2 % of bw_on, the 16 mV lower
  port CM ~0.5 %): Mk back at 96u, C_neg -162.8 to -165.3 fF extracted.
- **CL at 2 um square broke TopMetal1's width rule (TM1.a, 1.64 um):** the top-plate strap started
  1 um inside the plate's near edge, leaving a 0.8 um notch against a small plate. Fix: for a plate
  under 4 um the strap starts at its far edge; CL 2.4 um square.
- **Convergence: the operating point failed at some corners** after the gates went to VDD through
  3 MOhm (every node NaN, "timestep too small"; the kit's rhigh model warned of voltages beyond its
  range on Rb during the Newton iterations). Fix: ngspice's `noopiter` (straight to gmin stepping)
  in every configuration's options, and an off NMOS on each gate whose drain junction bounds the
  gate net from below (also the thin oxide's protection on that long net).
- **Extraction added ~40 fF to C_neg and ~70 fF to C_off** (drawn wiring on sp/sn ~68 fF each, the
  devices' Metal1 between drain and source fingers: inp-sp 21 fF, inp-vdd 17 fF; Cc bottom plates
  23 fF on each gate). Fix: CL from 6 to 4.5 um: C_neg -154 to -159 fF extracted.

### Issue 7 (core layout, layout/core.tcl)

- **Rb drawn 200 um instead of 203 um:** Tcl integer division in the stripe length; LVS caught it.
  Fix: floating-point division.
- **Port and source nets too heavily loaded:** sources and drains both leaving downwards, Metal2
  over every finger: sp 165 fF and inp 144 fF of wiring, C_neg -187 fF at tt. Fix: no Metal2 on
  the fingers, sources down and drains up, tracks 1.2 um clear, tracks only between their vias,
  outer diffusion strips on the quiet net: inp 89 fF, sp 69 fF.
- **Resistor row 1.4 um off centre:** the stripe pitch was taken from the GDS cell size, which holds
  a 0.2 um implant margin that Magic's box does not. Fix: pitch from Magic's box.
- **Cc1/Cc2 TopMetal1 straps 1.2 um apart (TM1.b needs 1.64 um).** Fix: the inn/inp trunks at least
  2.5 um out.
- **A capacitor moved beside the resistor row shorted g1/g2 to pgo** (caught by LVS, not adopted):
  two Metal5 straps of different nets at the same height.
- **sp and trp 5 to 7 fF above sn and trn:** different neighbours. Fix: vss/vdd trunks on both
  sides; now within 1 fF.

### Issue 8: the port's conductance in (1,0,1) at the top of the band (RV7, row `test_port_g`)

`signoff sim signoff/vescel.toml testg` (core extracted, 6 s a corner) in scratch copies, 23 Dec 2026.
- **G negative at 10 GHz: -57 uS (tt), -102 uS (ss_hot), -781 uS (ff_cold, from 4.5 GHz).** With
  the receiver's node gone the port is the NIC, C_off and C_test. At 10 GHz the NIC alone is
  -5.6 to -6.1 mS (Y_on - Y_off of the zin bench, every corner), and the only loss that can answer
  it is C_test's series resistance: w^2 R C^2 / (1 + (w R C)^2), at most w C_test / 2 = 6.3 mS at
  10 GHz for R = 1/(w C_test) = 80 ohm. Three attempts:
  (1) the switch alone at m=4 to 8: its R (71 ohm at ff_cold, 87 at tt, 108 at ss_cold, 124 at
  ss_hot for m=8) is already past the peak at tt and the slow corners: m=7 gave tt -194, ss_cold
  -282, ff_cold -702 uS; m=6 tt -454, ff_cold -719 uS. Not taken.
  (2) a series resistance at the NIC's gates (50 and 100 ohm between Cc and M1/M2, schematic core):
  the gates' RC puts the NIC's delay into its real part: R_neg at 3 GHz -126 -> -247 / -351 ohm at
  tt (budget -30 to -150) and ff_cold's G -147 / -314 uS from +353 uS (schematic). Not taken.
  (3) Taken: a wider switch (m=12) with two 12.5 ohm rppd resistors that hold the path near the
  peak (71 ohm at ff_cold to 109 ohm at ss_hot): tt +41, ss_cold +292, ss_hot +278 uS; ff_cold
  -722 uS (negative above 4.5 GHz). Costs: the wider switch's junctions on ta/tb take 0.007 off bw_ext (ss_cold 1.6135 ->
  1.606); the test-mode ratio moves tt 3.6 -> 5.3 %, ss_cold 20.4 -> 20.1 % (extracted); kick at
  ss_cold and ff_cold 0.14 and 0.17 %. ff_cold stays out of reach with C_test as the damping: the
  MIM is at its low corner there (cap_bcs, 0.9 x: 180 fF, at most 5.7 mS at 10 GHz) while the
  NIC's C_neg is held at -164 fF by its tracking capacitor and its real part is -6.1 mS
  (signoff/pending, `test_port_g`).

### Issue 13: the port side re-sized (RV9, RV11, RV14)

Scratch decks on the schematic netlists (the zin bench's harness with device lines replaced, five
corners at 1.08 V and 1.32 V), then `signoff sim signoff/vescel.toml zin` with the core extracted,
23 Dec 2026.
- **The kit's RF model on one 144u device: R_neg -222 ohm, flatness 22.5 % at tt (schematic; 28.2 %
  at ff_hot).** The model puts `rgo` = 40 ohm on every device instance whatever its finger count
  (an operating-point read-out of one device: 42 ohm for 144u in 18 fingers, 43 for 72u in 36).
  Fix: M1/M2 as four devices in parallel (m = 4), 10 ohm.
- **Two fingers a device cost 2.5 % of flatness** (16u in 2 fingers x 8, 17.8 -> 20.3 % at ss_hot):
  the RF model adds a charge length to devices of fewer than three fingers. Fix: four fingers a
  device (32u, 4 x 8u).
- **Short fingers raise VGS1.** Narrow fingers carry less current per um (72u at VGS 0.55 V,
  tt: 0.82 mA in 2u fingers, 0.97 in 4u, 1.21 in 9u); 4u fingers (32 a side) took the sink cascode
  to +37 mV at ss_hot. Fix: 8u fingers.
- **A narrower pair starves the sinks.** 96u and 64u cut C_off by 30 and 60 fF (schematic) but
  raise VGS1, so sp = VDD - VGS1 falls: the sink cascode at ss_hot +16 mV (96u), -34 mV (64u); the
  flatness does not improve (gm and Cgs fall together). Not taken: 128u.
- **The threshold-tracking MOS capacitors replaced by a MIM CL:** flatness +3 to +5 % (a 96u pair
  with a MIM CL 21.2 % at tt and 25.8 % at ss_hot, against 18.3 and 20.6 % for a 112u pair with
  Mk), and no smaller C_neg spread. Not taken: Mk stays, 72u (96u gave
  -188 fF at ss_cold, 1.32 V, extracted, outside the -180 fF window).
- **Rb at 150 um of rhigh: the node's capacitance -1.1 pF at 1 MHz** (`cnode_positive`): the Rb-Cc
  corner at ~110 kHz turns the sinks' conductance into negative capacitance (RV2). 300 um: -0.27 pF;
  500 um: +73 fF. Fix: 600 um (C_off -9 fF against 1000 um).
- **Gates below VDD from an M1 replica (RV11):** a diode-connected 4u finger of M1's current density
  on a resistor sets vgt = V_x + VGS1; where V_x + VGS1 exceeds VDD its PMOS source falls out of
  saturation and vgt settles 80 to 150 mV below VDD instead of at it, so sp fell by as much and
  the sink cascode went to -12 to -137 mV at 1.08 V (two sizings, four corners). Not taken: the gates
  stay at VDD; M1 and its PMOS source share VGS1, and the PMOS source at L 0.13u (148u) with vcm
  0.33 V below VDD leaves them +51 and +52 mV at ff_hot.
- **Wider sinks and cascodes for Vdsat (x2):** trp's capacitance lowers the cascodes' impedance at
  GHz: flatness 20.3 -> 26.0 % at ss_hot and C_neg +10 fF. Not taken.
- **2.0 mA with a 96u to 112u pair:** C_off 191 to 206 fF (schematic) but flatness 22 % at ss_hot
  (gm 19 to 20 mS). Not taken: 2.4 mA with 128u.
- **The PMOS sources at L 0.13u (taken) give R_neg at 3 GHz above -30 ohm at the ff corners**
  (-19 to +5 ohm, extracted) and Re Y_nic ~0.8 to 1.2 mS: their output conductance sits in
  parallel with the NIC. At L 0.2u (200u/52u) R_neg is -72 to -130 ohm but C_off +14 fF and the
  PMOS source at ff_hot +32 mV; at 0.16u, C_off +0 and ff_hot +42 mV (M1 +45). The larger
  conductance also takes the test-mode ratio at tt from 5.3 % to 58 % (extracted): N2's port
  conductance against N0's and N1's, RV10's mechanism, the next issue's.

### Issue 13 (core layout, layout/core.tcl, and its checks)

`make layout`, `signoff run signoff/vescel_core.toml --only drc,lvs` and `signoff sim
signoff/vescel.toml zin | zin_paths --corner tt` in working copies, 23 Dec 2026.
- **M5a/M6a off one centroid by 1.014 um (the matching check's first run).** 45 fingers drawn as
  units of 22 and 23 in a repeating row: no two-unit order puts the centroids together. Fix: an
  even finger count (36 at the new size).
- **The PMOS drains led downwards put 14 to 23 fF more on each port pin to vdd.** Reverted; the
  reason stands as a comment in the script.
- **The first path-table code stopped on the planted LVS fault's miswired unit**, so the fault
  would have shown as a build failure. Fix: the table's code no longer stops on it, and the fault
  builds write the netlists and GDS only (signoff/*.toml).
- **Via2 end-cap violations (M3.c1) at track ends** after the risers were widened: the track
  lengths were taken from the narrow riser edges. Fix: the wide riser's edges recorded.
- **LVS: CL lost, sp shorted to sn.** A TopVia1 array on CL's sp wing was placed with the wrong
  sign and landed on CL's Metal5 bottom plate (sn). Fixed.
- **C_off +9 fF for 0.2 % of flatness** from wider port tracks (1.9 um), gate tracks (3 um) and
  gate pads: taken back to 0.9 um, 2 um and 1.4 x 1.9 um.
- **sp-sn coupling +4 fF** (C_neg -160.9 fF) from wide risers crossing the other source's track:
  narrow where they cross.
- **The source path: 11.2 ohm at tt, 17.5 at ss_hot, most of it a 58 um Metal4 trunk down to CL**
  (flatness with the drawn paths 22 % at tt, 29 % at ss_hot). Fix: CL moved between the cascode and
  NIC rows, 3 um source trunks, Metal4 bars with via3 arrays along the NIC row: 1.2 / 1.9 ohm,
  flatness 16.3 / 19.5 %.
- **The gate path stays above its 5 ohm** (6.1 to 8.4 ohm): the RF model's rgo of 40 ohm on each of
  the 16 extracted fingers is 4.3 ohm of it with their poly, and the drawn route is 2.5 ohm (Cc's
  37 um Metal5 strap, g1's riser). Open (signoff/pending, `gate_path`).
- **The planted faults no longer applied to the re-drawn script** (cc_decimal, cc_own_drain,
  nic_order_swap); a 4.8 um Cc no longer reaches both gate tracks and the script stops on it. Fix:
  re-made on the script; cc_decimal now enters Cc 4.8 um wide (C_neg -97 to -112 fF), cc_own_drain
  ties each Cc to its own drain (C_neg +167 fF).

### Issue 20: the port offset on the schematic (row `offset`)

`signoff sim signoff/vescel.toml offset --samples 30` at the five corners, every cell from its
schematic (python/vescel/schematic.py), 24 Dec 2026.
- **The offset missed its 15 mV on the schematic: mean +- 3 sigma -25.2 / +27.9 mV at ff_hot,
  -21.7 / +23.9 at ff_cold, -15.4 / +17.1 at tt** (ss_cold, ss_hot within 8.4). The sign-off had
  run the row at tt alone and with the core extracted, where each drawn finger is a device of its
  own (3 sigma about 6 to 7 mV), so it passed. Cause: the PMOS sources M5a/M6a (148u, 36 fingers)
  and M5b/M6b (40u, 10) were one schematic instance each, and the kit's mismatch model draws its
  2 nm gate-length term once an instance, not scaled with area: one draw, about 1.5 % of L 0.13u,
  moved a whole source's current, and the port's DC resistance with the bench node (~170 ohm) made
  it offset. Fix: the row's deck runs with the drawn core from its schematic at all five corners,
  and the sources are entered as the layout draws them, 18 and 5 instances of two fingers that
  share a drain strip (the same drain area on the port; LVS merges them): -8.5 / +8.4 mV at
  ff_cold, the worst corner, -7.3 / +7.6 at ff_hot, -6.9 / +6.7 at tt (clean-clone `.ci/run` of
  2cdeaa4). The operating point is
  unchanged (headroom table equal within 1 uV); the schematic's C_off rose 4.3 fF at tt (233.6 ->
  237.9 fF at 1.08 V), since PSP adds a per-instance edge term, which the extracted core's 36
  one-finger devices carry too. Not tried: longer PMOS sources, whose L 0.2u cost C_off +14 fF and
  left the source at ff_hot +32 mV over Vdsat in issue 13's attempt.

## flow (the counter through the stock ORFS flow: flow/, mk/flow.mk)

- **Reset into the osc domain at -0.740 ns (slow) and -0.310 ns (fast) on the first routed run.**
  The crossings were bounded clock to clock (`set_max_delay 2.0 -from ref_clk -to osc_clk
  -ignore_clock_latency`), and rst_n is an input timed from ref_clk: its 2.0 ns outside budget
  (the input delay) was counted inside the 2.0 ns bound to the reset synchroniser's clear pins, and
  no repair can win that back. Fix: a port-specific bound, `set_max_delay 4.0 -from rst_n -to
  osc_clk` (the 2.0 ns outside budget plus the same 2.0 ns inside), which overrides the clock-level
  bound for that port alone; slacks then +0.127 / +0.064 ns, no other path touched.
- **Thin setup margin on the 16-bit osc-domain count (0.066 ns at slow) after the routing-grid
  change.** Moving the tracks onto the cells' grid (detailed routing 70 s -> 28 s, global 27 s -> 7 s) gave another placement,
  and the flow's repair had stopped at SETUP_SLACK_MARGIN 0.05. Fix: repair margins setup 0.15 ns,
  hold 0.10 ns: 0.116 ns at slow (setup, count_osc increment) and 0.111 ns at fast (hold), the
  flow's own final report agreeing (0.12 ns).

## model (the Verilog-A port model and its bench: model/, python/vescel/model.py)

- **The fit ran away on a circuit whose series resistance falls with frequency.** A known-answer
  test with a negative roll-off (tgm = -3 ps, outside the model) ended at tgm = 2e7 s and
  cneg = +5.9 F: Levy's linearised start gave a2/a1 = 0.46 s (its high-frequency bias), and
  Levenberg-Marquardt went on from there. Fix: a linearised tgm outside 0 to 100 ps starts at 0,
  and a fit whose tgm leaves the .va's range (0 to 1 ns) is refitted from the start with tgm
  held at 0; the test now recovers cneg within 2% with tgm = 0.
- **ngspice runs on past an unknown `.model` parameter of an OSDI device.** A scratch deck that
  still said `f_gm=` after the parameter became `tgm` only got a warning ("unrecognized parameter
  (f_gm) - ignored") and simulated the default. Fix: the bench fails on that warning in its
  logs, and compares the compiled model's ngspice admittance with its own equation over the
  fitted band (`model_sim_err_pct`, 6e-9 % at tt), failing above 0.1%; a test checks that a
  wrong parameter set is caught.
- **Eye record: a larger crossing spread on one PRBS7 period than on the whole PRBS15 (15.71
  against 15.41 ps, model node, tt).** python/vescel/eye.py took the crossings of the mid level
  of the sampled 1s and 0s; PRBS7's unbalanced pattern moves that level off the node's zero, and
  the rising and falling crossings move apart. Fix: the crossings are those of the zero-input
  level (the .op at zero current): 15.38 ps on PRBS7, 15.41 ps on PRBS15.
- **Eye record: the whole-circuit PRBS15 held 7.9 GB after 44 minutes of its hour.** ngspice
  keeps every vector of the circuit at every time point, and the run has 1.65 million of them.
  Fix: the eye decks `save` only the nodes they read; the run ends at about 0.1 GB.
