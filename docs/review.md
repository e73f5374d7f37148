# Vescel review table

The project's own record of the design review's findings (Vescel design review of the plan, DR1 to
DR9), of the second review's cases (issue 5) and of the first cut's review (RV1 to RV8): for each,
what in the design handles it, the bench, figure or test that shows it, and its value. The DR table
below is the first cut's (schematic, 22 Dec 2026) and keeps its values; the RV1 to RV8 table is the
drawn revision's (its run named there), and the RV9 to RV14 table at the end is the re-sized and
re-drawn port side's (issue 13), with the core extracted from its layout. The values of the earlier
tables are those of their runs: RV1's headroom table and RV3/RV4's figures describe the revision
before this one.

Run named below: `signoff sim signoff/vescel.toml BENCH --corner tt` on the schematic netlists
(see the datasheet for the whole `signoff run`).

| finding | handled by | shown by | value at tt (schematic) |
|---|---|---|---|
| DR1 stack does not fit | gates cross-coupled through Cc (1.35 pF) with Rb from a replica-derived `vg`; cascoded sinks; `vcm` = 0.66 VDD | `zin.headroom_min_mv` (smallest Vds - Vdsat of M1, sink cascode, sink, M5a, M5b, M5c) | -65 mV at tt (M5b; M5a -29 mV, M5c +37, M1 +57, sink cascode +70, sink +20): the cascoded PMOS sources do not fit with the 50 mV margin; worse at the slow corners (datasheet). Not handled yet |
| DR2 series form reads conductance as capacitance | C_neg in the parallel form (python/vescel/figures.py); R_neg at 3 GHz | known-answer tests `tests/cases/dr2_crosscheck.json`, `zin_series_rc*.json`, `zin_parallel_gc*.json`; `zin.re_ynic_100m_us` printed | tests pass; Re Y_nic +73 uS at tt (15 to 73 uS over the corners), above the +-40 uS budget at tt and ff_cold |
| DR3 NIC-on test states latch, mismatch rails the port | Cc coupling (no DC cross-coupling), keepers 22 kOhm (23 uS + 5 uS sense), offset servo steering trim currents into the NIC sources (issue 5 case 1) | `servo.pm_deg`; `kick.residual_pct_1` in (1,0,1); `make testmode-mc` (30 fixed-seed mismatch samples) | servo PM 95 deg at tt; kick residual 0.14 % at tt in (1,0,1); the mismatch record of the testmode bench is not run (docs/records.md); since then: run on 23 Dec 2026, 15:13 UTC (schematic), 11 of 30 samples read the ratio more than 15 % off (signoff/pending, `testmode_mc`) |
| DR4 kick state was N2 | kick in (1,0,1) with no bench node; residual = largest deviation 15 to 20 ns after | `kick.residual_pct` | 0.14 % at tt, at most 0.69 % over the corners |
| DR5 test-capacitor switch resistance | 2 x 400 fF cap_cmim switched at the far plates near vss by a tgate (m=8) | `kick` at ss_cold; `testmode` at ss_cold | kick met at ss_cold; testmode gives no counts yet; since then: the switch is m=12 with two 12.5 ohm rppd (71 to 109 ohm over the corners, issue 8), kick 0.14 % and the ratio 20.1 % at ss_cold (extracted, the run of the RV table below) |
| DR6 CMFB phase margin on another loop | the loop is broken in the wire from the OTA output (pgo) to the gates it drives (pgi), both brought out of `core`; Tian double injection keeps the loop's own loading; a CM current step checks it | `cmfb.pm_deg`, `cmfb.cm_step_overshoot_pct` | PM 86 to 114 deg over the corners |
| DR7 C_off budget | C_off printed; M5/M6 widened only as far as the headroom needs | `zin.coff_100m_ff` | C_off 154 fF at tt, above the 100 fF budget; the bandwidth ratio is still met (1.55 to 1.80) |
| DR8 oscillator span | Cosc in the oscillator; frequencies printed per state | `testmode.f_osc_mhz_n0..2` | not measured in the sign-off (testmode gives no counts yet); 189 to 338 MHz in scratch runs |
| DR9 leaving N2 | `ctrl` orders nic_on against the test switch (RC delays of kit devices) | `make pinseq` (N2 -> N1 -> N0 and back) | no latch going down; back into N2 straight from N1 the port latches at -1 V (docs/records.md, pending) |
| Issue 5, case 1: a gate-driven servo cannot cancel mismatch | the servo steers a trim current difference into the NIC's source nodes (PMOS sources, +-75 uA at every corner on a stand-in), balanced when parked | `servo.pm_deg` | servo PM 95 to 99 deg; the servo nulls the port in (1,0,1) (kick state's pre-kick offset); the 30-sample record is not run |
| Issue 5, case 2: a servo running in N2 nulls the comparator's offset | `sv_hold = osc_en`: the servo settles in (1,0,1) and holds through the count; N2 is entered from (1,0,1) (datasheet rule); the testmode bench enters N2 that way | `testmode` (N2 entered from (1,0,1)); `make pinseq` | N2 from (1,0,1) oscillates with a -0.06 mV mean (pinseq); from N1 it latches |

Second review, case by case (issue 5), in the project's words:

1. With each NIC source on its own cascoded sink and the gates AC-coupled, the DC drain currents
   follow the sinks, so moving the gates only moves the sources: a servo on the gates has a few uA
   of authority against about 50 uA of 3-sigma mismatch. The servo now adds its correction as
   current at the sources, in parallel with the sinks.
2. In N2 the comparator fixes both triangle peaks, so a servo running there would null the
   comparator's offset by adding a mismatch current, which changes the N2 period. The servo now
   settles in (1,0,1) with the oscillator off and holds its output while `osc_en` is high.

## Review of the first cut (RV1 to RV8)

Values below: `signoff run signoff/vescel.toml` in `.ci/run` on a clean clone of 7b45677 with an empty HOME (23 Dec 2026, 15:53 UTC, 22 minutes in all; SIGNOFF OPEN), core
extracted from its layout, other cells schematic, unless the row names another run; the worst
corner is named.

| finding | handled by | shown by | value at the worst corner |
|---|---|---|---|
| RV1 stack does not fit at 1.08 V; vg outside its replica's compliance | PMOS source cascode removed (four devices); no vg replica: the gates sit at VDD through Rb; sink 720u/0.3u and cascode 240u/0.13u sized for Vdsat, vbc splitting ss_hot's room between them; vcm = VDD - 0.36 V | `headroom.headroom_*_mv` (records/records.toml, schematic, printed by .ci/run at every corner); table below | every stacked device >= +50 mV at every corner: ss_hot sink +50.2, cascode +54.3, PMOS source +58.6, M1 +82.6 mV (schematic); the cost is port noise (stretch row `noise` 21.5 pA/rtHz at ss_hot against 20: the sink's gm at lower Vdsat) |
| RV2 sinks' conductance through Rb-Cc: negative node capacitance | Rb 1000 um of rhigh (~3 MOhm; Rb (Cc + Cgg) ~10 us, twelve times the first cut), gates precharged; the servo's trim behind the sink cascodes | `node.cnode_min_ff` (spec `cnode_positive`); `headroom.rsink_kohm`; `zin.re_ynic_100m_us` | cnode_min +418 fF (ff_cold; +418 to +428 over the corners, extracted); the sinks are 3.7 to 5.5 kOhm (RV2 asks 50: not met, the time constant carries the row; without the cascode cnode_min fell to -769 fF); Re Y_nic +385 to +623 uS, above the +-40 uS plan: harmless for the bandwidth and offset rows (met); the test-mode ratio's miss at ss_cold is not from it (an ideal -0.5 mS across the port in N2 moved N2's count by one, scratch deck, tt) |
| RV3 C_neg's droop set by R_neg C_neg | 2.6 mA in a 144u pair (gm ~30 mS), trim devices off the source nodes (they alone cost 5 % of droop), the sink's drain kept small (a 1080u sink cost 2 %); gates powered down through Rb only (no pull-down term) | `zin.cneg_dev_pct` (spec `cneg_flat`), `zin.rneg_3g_ohm` | 17.6 % at ss_hot (12.6 to 17.6 %, extracted); R_neg -74 to -122 Ohm (budget -30 to -150: met) |
| RV4 C_neg window full before extraction | the core drawn and extracted; threshold-tracking MOS capacitors on the source nodes (nearly off at ss_cold, inverted at ff_cold) cancel the MIM's +-10 % and the junctions' spread; CL re-sized on the extracted core | `zin.cneg_100m_ff` (spec `cneg_100m`, extracted), `vescel_core` row `core_cneg_100m`, `zin.coff_100m_ff`, `node.bw_ratio` | -162.8 to -165.3 fF extracted (design target -130 to -170: met); C_off 333 to 341 fF against 100 fF budgeted: missed (M1's overlap 0.9 fF/um of W, PMOS drains, drawn wiring +70 fF, the C_test switch's junctions ~5 fF); bw_ext 1.606 (ss_cold) to 1.697 (target 1.6: met) |
| RV5 power-up benches measure before the gates settle | a one-shot in the bias closes PMOS switches from VDD to the gates for ~1 us after nic_on rises; the system, offset and power benches print `gate_settle_mv` and fail above 5 mV | `system.gate_settle_mv`, `power.gate_settle_mv`, `offset.gate_settle_mv` | 0.53 mV at ff_cold (0.44 to 0.53 mV, limit 5 mV) |
| RV6 no counts; wrong-sign counts | reset edge after t = 0; one state a run with its window after the state settles; comparator sensing at the port; Cosc on the port pins; the oscillator's CM loop holds N0/N1 at N2's CM (35 mV apart before); trapezoidal integration at reltol 1e-3 (counts within 1 % of gear at 1e-5); the sink cascode's margin at ss_cold (+41 -> +65 mV); any count triple is a measurement (tests/cases testmode_wrong_sign, testmode_over_cancelled) | `testmode.ratio_err_pct` (row `testmode_ratio`), `testmode.swing_mv`, `testmode.count_min`, in the sign-off on the extracted core | counts right-signed at every corner; swing 52.4 mV (ff_cold, limit 100), 201 counts (ss_cold, limit 100): met; ratio 5.3 % (tt), 4.4 % (ss_hot), 13.5 % (ff_cold): met; 20.1 % (ss_cold): missed (signoff/pending, six attempts); over 30 mismatch samples at tt (`make testmode-mc`, schematic) 11 read more than 15 % off: the comparator's offset against the held servo unbalances N2's ramps (signoff/pending, `testmode_mc`, three attempts) |
| RV7 a mode change latches; kick cannot see it | parked servo balanced (hold capacitor referred to vref); ctrl runs the servo for its settle (~1 us; the servo 4x faster, UGF 0.59 to 1.43 MHz) before the oscillator starts when N2 is entered from anything but a settled (1,0,1); the pin-sequence bench in the sign-off at every corner; the C_test switch (m=12 with two 12.5 ohm rppd, 71 to 109 ohm) held near the series R that damps the test states most at 10 GHz (docs/failures.md, issue 8) | `pinseq.latched` (row `pin_sequence`), `pinseq.osc_off` (row `pin_sequence_osc`), `testg.g_min_101_us` (row `test_port_g`) | latched 0 and osc_off 0 at every corner (extracted); test_port_g: G positive from 1 kHz to 10 GHz at tt (+41 uS, least), ss_cold (+292) and ss_hot (+278); at ff_cold negative above 4.5 GHz, -722 uS at 10 GHz (pending, three attempts: C_test's series R can give at most w C_test / 2, 5.7 mS there, against the NIC's -6.1 mS) |
| RV8 the model-moving fault caught only by a 5 fF margin | `cc_decimal`: Cc entered as 4.8 um squares instead of 48 um in schematic and layout alike | the fault check of `signoff run` (fails spec:cneg_100m) | caught: spec:cneg_100m fails on the patched copy (the fault check of the run named above); C_neg +55 to +84 fF, extracted, at every corner with the sinks of the first revision (scratch run of the patched copy, 23 Dec 2026) |

## Headroom budget at 1.08 V (RV1)

Operating points from `op` on the schematic netlists (scratch decks with the zin bench's harness,
22 Dec 2026), each stacked device's Vds and PSP's Vdsat (`vdss`), in V, with the budget of
Vdsat + 50 mV for each. First cut (five devices, PMOS source cascode, vg from an M1 replica):

| corner | M5a Vds / Vdsat | M5c | M1 | Mc1 | Ms1 | sum of Vdsat + 5 x 50 mV | vg |
|---|---|---|---|---|---|---|---|
| ss_cold | 0.218 / 0.225 | 0.236 / 0.213 | 0.346 / 0.207 | 0.120 / 0.145 | 0.161 / 0.130 | 1.17 V > 1.08 V | 1.022 V: VDD - 58 mV, the replica's PMOS out of saturation |
| ss_hot | 0.203 / 0.275 | 0.290 / 0.252 | 0.294 / 0.236 | 0.130 / 0.173 | 0.163 / 0.170 | 1.36 V > 1.08 V | 1.007 V: VDD - 73 mV |

Levers weighed: less NIC current for the same R_neg needs gm/ID ~ 15 (moderate inversion), whose
Cgs then dominates the roll-off x = w (2|C_neg| + alpha Cgs)/(alpha gm - gds); an isolated p-well
(`isolbox`, bulk on source) lowers VGS1 by only 40 to 50 mV at ss_hot in a scratch run and adds its
well junction to the source nodes, at the cost of a deep-well structure in layout and LVS; vcm
between the halves moves room between M1 and the PMOS only. Taken: the PMOS source cascode is
removed (its conductance on the port is the cost: RV2 row), and the vg replica goes: the gates sit
at VDD through Rb, so sp = VDD - VGS1 and no bias node needs to reach VDD. New design (four
devices, 2.7 mA a side at tt):

| corner | M5a Vds / Vdsat | M1 | Mc1 | Ms1 | sum of Vdsat + 4 x 50 mV | gate |
|---|---|---|---|---|---|---|
| ss_cold | 0.337 / 0.252 | 0.340 / 0.164 | 0.206 / 0.165 | 0.196 / 0.153 | 0.93 V < 1.08 V | 1.0799 V (VDD) |
| ss_hot | 0.376 / 0.308 | 0.267 / 0.193 | 0.230 / 0.202 | 0.206 / 0.203 | 1.11 V > 1.08 V | 1.0799 V (VDD) |

At ss_hot the four Vdsat alone took 0.91 V: PSP's Vdsat there is about 0.15 V even in weak
inversion, and the roll-off row (`cneg_flat`) needs the current. The sink and its cascode kept
+3 and +29 mV (ss_hot).

Second pass (issue 7): the sink and its cascode re-sized for Vdsat at the same current, the sink's
drain kept small enough for the flatness (the design failures, "Headroom at ss_hot": three attempts),
vbc re-split and vcm 16 mV lower. Sink 720u/0.3u (40 fingers), cascode 240u/0.13u (32 fingers),
Rx 13.2 um, Rc 22.5 um. `signoff sim records/records.toml headroom --corner tt,ss_hot,ss_cold,ff_cold`
(schematic, 23 Dec 2026), Vds / Vdsat in V:

| corner | M5a Vds / Vdsat | M1 | Mc1 | Ms1 | sum of Vdsat + 4 x 50 mV | smallest Vds - Vdsat |
|---|---|---|---|---|---|---|
| ss_cold | 0.357 / 0.252 | 0.320 / 0.165 | 0.212 / 0.147 | 0.190 / 0.120 | 0.88 V < 1.08 V | +65 mV (Mc1) |
| ss_hot | 0.367 / 0.308 | 0.275 / 0.193 | 0.229 / 0.175 | 0.209 / 0.158 | 1.03 V < 1.08 V | +50.2 mV (Ms1) |
| tt | 0.349 / 0.285 | 0.285 / 0.188 | 0.349 / 0.165 | 0.217 / 0.141 | 0.98 V < 1.20 V | +64 mV (M5a) |
| ff_cold | 0.332 / 0.267 | 0.289 / 0.184 | 0.483 / 0.155 | 0.216 / 0.127 | 0.93 V < 1.32 V | +65 mV (M5a) |

Every stacked device keeps >= +50 mV at every corner (ss_hot: sink +50.2, cascode +54.3, PMOS
source +58.6, M1 +82.6 mV); the gates sit at VDD (0.1 to 0.5 mV below it), so no bias node has a
replica to leave. The cost: the cascodes' drain capacitance on sp/sn (taken from Mk and CL).

## Review of the drawn revision (RV9 to RV14)

Values below: `signoff run signoff/vescel.toml` and `signoff/vescel_core.toml` in `.ci/run` on a
clean clone of 2cdeaa4 with an empty HOME (24 Dec 2026, 16:32 UTC start, 86 minutes in all; SIGNOFF OPEN, and SIGNOFF PASS for the core), core extracted from its layout, other
cells schematic, unless the row names another run; the worst corner is named, and the C_neg rows
hold at 1.08 and 1.32 V at each of the five corners. RV10 (the test mode's N2) is the next issue's.

| finding | handled by | shown by | value at the worst corner |
|---|---|---|---|
| RV9 the cell adds more capacitance than it cancels | C_off cut at its sources: M1/M2 from 144u in one device to 128u as four RF devices of 4 x 8u; the PMOS sources at L 0.13u (148u + 40u against 180u + 48u at 0.3u); Rb 600 um of rhigh (1000 um before); C_test's switch its NMOS half alone; the re-drawn port wiring (CL beside the pair, the port's tracks narrow outside the NIC row); the sinks at 2.4 mA | `zin.coff_100m_ff` (project row `coff_max`, <= 150 fF), `zin.cnet_100m_ff` (row `cnet_zero`, <= 0), `node.bw_bare_ratio` (row `bw_bare`, >= 1) | C_off 260.4 (ff_cold, 1.32 V) to 266.9 fF (ss_hot, 1.08 V), extracted (333 to 341 fF before; 232.9 to 238.4 fF on the schematic): the limit of 150 fF missed; net capacitance C_off + C_neg +100.2 (ss_cold, 1.32 V) to +126.9 fF (ff_hot, 1.08 V): missed; bandwidth with the NIC on 0.875 (ss_hot) to 0.951 (ff_cold) of the bare node's 3.18 GHz (0.69 to 0.74 before): missed; all three in signoff/pending with their attempts (a narrower pair starves the sinks, less current breaks the flatness, a port cascode does not fit 1.08 V). The ratio to powered down (row `bw_ext`) 1.79 (ss_hot) to 1.92 (ff_cold) |
| RV11 the corners hide the supply; C_neg leaves its window, M1 its headroom at ff_hot | the lock's fifth corner and both supply ends in every C_neg row; the threshold-tracking capacitors Mk cut to 64u (most of the supply dependence, at ss_cold, is theirs); the top of the stack given room where VGS1 is small by the PMOS sources at L 0.13u and vcm 0.33 V below VDD (a replica that lowers the gates was tried: its clamp sat 80 to 150 mV below VDD and starved the sinks, docs/failures.md); the sinks at 2.4 mA and Rx 13.15 um so that every stacked device keeps +50 mV | rows `cneg_100m`, `cneg_flat`, `core_cneg_100m` at 1.08 and 1.32 V; `headroom.headroom_*_mv` (records/records.toml, printed by .ci/run at every corner) | C_neg -135.1 (ff_hot, 1.32 V) to -162.1 fF (ss_cold, 1.32 V) at five corners and both supply ends, extracted (RV11's case -180.6 fF; design target -170 to -130: met; spread 27 fF against 45); `core_cneg_100m` met at all ten points (`signoff/vescel_core.toml` SIGNOFF PASS); flatness 12.1 to 17.7 % (ss_hot, 1.08 V). Headroom at each corner's supply (schematic): smallest +50.2 mV (ff_hot: sink +50.2, M1 +51.4, PMOS source +52.4 mV; ss_hot: cascode +50.3 mV); M1 at ff_hot +15 mV before |
| RV12 the drawn gate path's resistance, unseen by the extraction | the core re-drawn: cut arrays at every level on g1/g2, the port and the source nodes, Metal4 bars with via3 arrays along the NIC row, CL moved beside the pair (the 58 um source trunk gone), mirrored gate taps; `layout/core.tcl` writes the drawn path table from its own drawing; the `zin_paths` bench (python/vescel/paths.py) puts each path's metal and via resistance, from the kit's sheet values (high-end values at the ss corners), between the extracted pair's fingers and their nets | `zin_paths.gate_path_max_ohm` (row `gate_path`, <= 5 ohm), `gate_path_diff_ohm` (row `gate_path_match`, <= 1 ohm), `zin_paths.cneg_dev_pct` (row `cneg_flat_paths`), `zin_paths.rneg_3g_ohm` (row `rneg_paths`) | gate path 6.1 (ff), 6.8 (tt) and 8.4 ohm (ss, the kit's high-end via resistance) against 5: missed (the fingers' own 4.3 ohm of it; pending, three drawings); halves within 0.32 to 0.45 ohm: met; source paths 0.84 to 1.88 ohm and port paths 1.3 to 3.0 ohm (11 to 18 and 4 to 7 ohm in the first re-draw); flatness with the paths 12.8 to 19.5 % (ss_hot, 1.08 V): met; R_neg with the paths -88 to +12 ohm: above -30 ohm at tt 1.32 V and the ff corners (missed, pending: the PMOS sources' conductance in parallel) |
| RV13 nothing checks the drawn matching; no guard ring | `layout/match.py`, run by `make layout` from the drawn GDS (Magic extracts the flat core; each pair's fingers found by their nets; centroids within 0.1 finger pitch; dummies at both ends); tap rings to vss round the NIC row and the sinks; the planted slip `tests/faults/nic_order_swap.patch` (the NIC row as M1 M1 M2 M2) in `make test` (tests/test_match.py) | `make layout` (MATCH PASS), `make test` | six pairs matched (M1/M2, Mc, Ms, Mk, M5a, M5b), centroid differences 0.0000 um; the slip is caught on M1/M2 (11 um apart); the odd finger count of M5a (45) that put its centroids 1.014 um apart is gone (36) |
| RV14 the pair simulated without its gate resistance | M1/M2 on the kit's RF model (`sg13_lv_rf_nmos`, rfmode = 1) in the schematic, drawn with Magic's RF generator (gate ring, gates contacted at both ends); the sign-off's LVS matches it; the extracted fingers carry rfmode = 1 each; four fingers a device in the schematic (the model's rgo of 40 ohm is per device) | rows `cneg_flat` and `cneg_flat_paths`; LVS of `signoff/vescel_core.toml` | LVS matches the RF device (SIGNOFF PASS of the core); flatness with rfmode = 1 12.1 to 17.7 % extracted and 12.8 to 17.1 % on the schematic (RV14's 21.9 to 24.4 %), 19.5 % at most with the drawn paths added (`zin_paths`); one 144u RF device had 22.5 % at tt and 28.2 % at ff_hot on the schematic (its 40 ohm rgo) |
| Issue 20 offset judged extracted, at tt only | the row at five corners, every cell from its schematic; PMOS sources entered as drawn, two fingers an instance | `offset.vdiff_mv` (row `offset`) | -8.5 / +8.4 mV at ff_cold, schematic (limit 15) |
