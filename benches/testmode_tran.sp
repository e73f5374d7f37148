* testmode, counting part: one state a run (python/vescel/testmode.py runs it for tm_st = 2, 1, 0
* beside testmode_ac.sp; Icarus runs once a process). No bench node; the counter
* (rtl/vescel_counter.sv in Icarus through d_cosim) on the oscillator's clk.
* N2 (1,1,1) is entered from (1,0,1), the order the datasheet allows: DC start there, where the
* servo has settled, and osc_en rises at 10 ns (the servo then holds; the CMFB holds the CM).
* N1 (0,1,1) and N0 (0,1,0) start from DC in the state itself, oscillator on: with the NIC off the
* port CM is set by the keepers and the oscillator's own CM loop to vcm (RV6); the DC start is that
* settled state, and the oscillation starts from the comparator's balance point in a few ns.
* Reset: rst_n starts high, falls at 1 ns and rises at 60 ns (both clock domains see the edge;
* kit-notes); the window (after the RTL's settle of 20 ref cycles: 100 cycles of a 100 MHz
* ref_clk with 50 ps edges through 50 ohm) runs from 0.26 to 1.26 us, after the oscillator and
* the port have settled at tt (there N2's period settles within 0.1 % by 0.25 us after osc_en
* rises; at the slow corners it takes longer, and at ss_cold the window opens while N2's period
* still runs long; N1 and N0 start settled). tmax 100 ps: the period comes out about 2.7 % short of a 5 ps / reltol 1e-5
* run, but as a common delay: r_count moves 0.75 % between tmax 100 ps and 20 ps (stand-alone).
* The comparator's inputs sit at the port CM, and the period moves about -0.06 %/mV of it (tt):
* the oscillator's CM loop holds N1/N0 8 (ff_cold) to 22 mV (ss_hot) above the CMFB-held N2 (core
* extracted, clean-clone .ci/run of 2cdeaa4; 35 mV before that loop).
* Prints the state's count, the swing over the window, the oscillator frequency (DR8), the port
* CM over the window and its drift (RV6: the CM differs between the CMFB-held N2 and N1/N0);
* writes the count to the file count_n<state>.
.include $ROOT/benches/harness.inc
.include $ROOT/benches/counter.inc
.param tm_st=2
xdut inp inn iref nic_en osc_en test_sel clk vdd 0 vescel
vrck rck_s 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rrck rck_s ref_clk 50
crck ref_clk 0 5f
vrst rst_s 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 60n 0 60.1n {vdd})
rrst rst_s rst_n 1k
xcnt ref_clk clk rst_n done cnt vescel_count vth={vdd/2}
* the deck's own settings, after the harness so that they override its defaults
.param p_bench=0 a_in=0
.param p_nic={tm_st > 1.5 ? 1 : 0} p_tsel={tm_st > 0.5 ? 1 : 0} s_osc={tm_st > 1.5 ? 0 : 1} p_osc=1 t_osc=10n
.control
set num_threads=1
set st = 2
save inp inn cnt done
* window: 0.26 to 1.26 us (rst_n rises at 0.06 us, settle 20 ref cycles); done about 40 ns later
* Integration: trapezoidal at reltol 1e-3. The port's ~0.9 V CM sets the truncation tolerance of a
* 40 mV differential ramp, and r_count takes differences of nearly equal periods: at tt (schematic)
* gear gave r_count -0.491 at reltol 1e-3, -0.560 at 1e-4 and -0.538 at 1e-5; trapezoidal at 1e-3
* gives -0.528 (counts within 1 % of gear at 1e-5, all three alike) with 2.5 times fewer time points
* than gear at 1e-4, which on the extracted core decides whether the bench fits CI.
option method=trap reltol=1e-3
* tmax (100 ps) stays below the counter's cosim delay (1 ns, counter.inc): no step is cut for it
tran 10p 1.36u 0 100p
let vd = v(inp)-v(inn)
let vc = (v(inp)+v(inn))/2
meas tran n find v(cnt) at=1.355u
meas tran dn find v(done) at=1.355u
meas tran d0 find v(done) at=1.25u
if dn < 0.5
  echo "error: the counter's done did not rise in state N$st"
  quit 1
end
if d0 > 0.5
  echo "error: the counter's done rose before the window closed in state N$st"
  quit 1
end
if n < 1
  echo "error: the counter did not move in state N$st"
  quit 1
end
meas tran vmax max vd from=0.26u to=1.26u
meas tran vmin min vd from=0.26u to=1.26u
meas tran cma avg vc from=0.26u to=0.36u
meas tran cmb avg vc from=1.16u to=1.26u
meas tran cmw avg vc from=0.26u to=1.26u
let pp = (vmax - vmin)*1000
let dcm = abs(cmb - cma)*1000
let cmmv = cmw*1000
echo "swing_mv_n$st = $&pp"
echo "f_osc_mhz_n$st = $&n"
echo "cm_drift_mv_n$st = $&dcm"
echo "cm_mv_n$st = $&cmmv"
echo "$&n" > count_n$st
.endc
.end
