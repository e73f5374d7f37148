* testmode, counting part (run by python/vescel/testmode.py beside testmode_ac.sp): no bench node,
* the counter (rtl/vescel_counter.sv in Icarus through d_cosim; one image a process, one analysis)
* on the oscillator's clk. From a DC start in (1,0,1), where the servo has settled, the pins step
* N2 (1,1,1) at 10 ns -> N1 (0,1,1) at 1.3 us -> N0 (0,1,0) at 2.6 us (issue 5, case 2; the DR9
* order). The counter is reset at each step, settles 20 and counts 100 reference cycles (100 MHz,
* 50 ps edges through 50 ohm). Prints each state's count, swing and oscillator frequency (DR8).
.include $ROOT/benches/harness.inc
.include $ROOT/benches/counter.inc
xdut inp inn iref nic_en osc_en test_sel clk vdd 0 vescel
vrck rck_s 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rrck rck_s ref_clk 50
crck ref_clk 0 5f
vrst rst_s 0 pwl(0 0 20n 0 20.1n {vdd} 1.3u {vdd} 1.3001u 0 1.31u 0 1.3101u {vdd} 2.6u {vdd} 2.6001u 0 2.61u 0 2.6101u {vdd})
rrst rst_s rst_n 1k
xcnt ref_clk clk rst_n done cnt vescel_count vth={vdd/2}
* the deck's own settings, after the harness so that they override its defaults
.param p_bench=0 a_in=0
.param s_nic=1 p_nic=0 t_nic=1.3u s_osc=0 p_osc=1 t_osc=10n s_tsel=1 p_tsel=0 t_tsel=2.6u
.control
set num_threads=1
save inp inn cnt done
tran 10p 3.9u 0 100p
let vd = v(inp)-v(inn)
* state: the time its count is read, and the window over which its swing is taken
foreach st 2 1 0
  if $st = 2
    set tr = 1.295u
    set w0 = 0.4u
    set w1 = 1.2u
  end
  if $st = 1
    set tr = 2.595u
    set w0 = 1.7u
    set w1 = 2.5u
  end
  if $st = 0
    set tr = 3.895u
    set w0 = 3.0u
    set w1 = 3.8u
  end
  meas tran n find v(cnt) at=$tr
  meas tran dn find v(done) at=$tr
  if dn < 0.5
    echo "error: the counter's done did not rise in state N$st"
    quit 1
  end
  meas tran vmax max vd from=$w0 to=$w1
  meas tran vmin min vd from=$w0 to=$w1
  let pp = (vmax - vmin)*1000
  echo "swing_mv_n$st = $&pp"
  echo "f_osc_mhz_n$st = $&n"
  set n$st = "$&n"
  set pp$st = "$&pp"
end
echo "$n0 $n1 $n2" > counts.dat
let s0 = $pp0
let s1 = $pp1
let s2 = $pp2
let sw = s0
if s1 > sw
  let sw = s1
end
if s2 > sw
  let sw = s2
end
echo "swing_mv = $&sw"
.endc
.end
