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
