* testmode: C_neg measured by the test mode, against the .ac ratio (specification section 9).
* One ngspice run with one counter (Icarus allows one image a process, and none after a reset).
*  - .ac on four copies of the circuit, each with its bench node and a 1 A AC Norton source:
*    ya NIC on and yb NIC off in normal mode (C_neg at 100 MHz); yc pins (0,0,1) against yd (0,0,0)
*    (C_test through its switches).
*  - .tran on one more copy, no bench node, with the counter (rtl/vescel_counter.sv in Icarus
*    through d_cosim) on its clk: from a DC start in (1,0,1), where the servo has settled, the pins
*    step N2 (1,1,1) at 10 ns -> N1 (0,1,1) at 2.1 us -> N0 (0,1,0) at 4.2 us (issue 5, case 2; the
*    DR9 order). The counter is reset at each step, settles 100 and counts 100 reference cycles.
* The post-script gives r_count, r_ac and the ratio error; the deck prints each state's swing and
* oscillator frequency (DR8).
.include $ROOT/spice/vescel.spice
.include $ROOT/benches/counter.inc
vsup vdd 0 {vdd}

* one copy of the circuit with its bench parts: pins through 1 kOhm with 100 ps edges from level
* s* to level p* at tpin; the bench node (200 ohm || 250 fF) only where bench=1
.subckt tmstage inp inn clk vdd pn=0 po=0 pt=0 sn=0 so=0 st=0 bench=0 tpin=10n
iref vdd iref 50u
rirefp vdd iref 10meg
vn n_s 0 pwl(0 {sn*vdd} {tpin} {sn*vdd} {tpin+100p} {pn*vdd})
vo o_s 0 pwl(0 {so*vdd} {tpin} {so*vdd} {tpin+100p} {po*vdd})
vt t_s 0 pwl(0 {st*vdd} {tpin} {st*vdd} {tpin+100p} {pt*vdd})
rn n_s nic_en 1k
ro o_s osc_en 1k
rt t_s test_sel 1k
xdut inp inn iref nic_en osc_en test_sel clk vdd 0 vescel
cclk clk 0 5f
rbn inp inn {bench > 0.5 ? 200 : 1e12}
cbn inp inn {bench > 0.5 ? 250f : 1e-18}
.ends tmstage

* .ac copies, each driven by a 1 A AC Norton source
xya inp_a inn_a clk_a vdd tmstage pn=1 sn=1 bench=1
xyb inp_b inn_b clk_b vdd tmstage bench=1
xyc inp_c inn_c clk_c vdd tmstage pt=1 st=1 bench=1
xyd inp_d inn_d clk_d vdd tmstage bench=1
iya inn_a inp_a dc 0 ac 1
iyb inn_b inp_b dc 0 ac 1
iyc inn_c inp_c dc 0 ac 1
iyd inn_d inp_d dc 0 ac 1
* the .tran copy: its own pins (the sequence above) through 1 kOhm with 100 ps edges
iref vdd iref 50u
rirefp vdd iref 10meg
vn n_s 0 pwl(0 {vdd} 2.1u {vdd} 2.1001u 0)
vo o_s 0 pwl(0 0 10n 0 10.1n {vdd})
vt t_s 0 pwl(0 {vdd} 4.2u {vdd} 4.2001u 0)
rn n_s nic_en 1k
ro o_s osc_en 1k
rt t_s test_sel 1k
xdut inp inn iref nic_en osc_en test_sel clk vdd 0 vescel
cclk clk 0 5f
* counter: 100 MHz reference with 50 ps edges through 50 ohm; reset low for 10 ns at each step
vrck rck_s 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rrck rck_s ref_clk 50
crck ref_clk 0 5f
vrst rst_s 0 pwl(0 0 20n 0 20.1n {vdd} 2.1u {vdd} 2.1001u 0 2.11u 0 2.1101u {vdd} 4.2u {vdd} 4.2001u 0 4.21u 0 4.2101u {vdd})
rrst rst_s rst_n 1k
xcnt ref_clk clk rst_n done cnt vescel_count vth={vdd/2}

.control
set num_threads=1
ac dec 40 1e7 1e9
let ya = 1/(v(inp_a)-v(inn_a))
let yb = 1/(v(inp_b)-v(inn_b))
let yc = 1/(v(inp_c)-v(inn_c))
let yd = 1/(v(inp_d)-v(inn_d))
wrdata tm_yon.dat ya
wrdata tm_yoff.dat yb
wrdata tm_ytest_on.dat yc
wrdata tm_ytest_off.dat yd
save inp inn cnt done
tran 10p 6.4u 0 50p
let vd = v(inp)-v(inn)
* state, time its count is read, window over which its swing is taken
foreach st 2 1 0
  if $st = 2
    set tr = 2.09u
    set w0 = 1.2u
    set w1 = 2.0u
  end
  if $st = 1
    set tr = 4.19u
    set w0 = 3.3u
    set w1 = 4.1u
  end
  if $st = 0
    set tr = 6.29u
    set w0 = 5.4u
    set w1 = 6.2u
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
