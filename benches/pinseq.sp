* pinseq: the pin sequence from power-up through every allowed mode change (DR9, RV7), with the
* receiver's node on the port in the powered-down and normal states and removed in the test states.
* States (nic_en, osc_en, test_sel; B: bench node), in order:
*   s0 powered down (0,0,0) B, from the supply step      s5  N2 (1,1,1) straight from N0 (two pins at once)
*   s1 N0 (0,1,0)                                         s6  (1,0,1) from N2
*   s2 N1 (0,1,1)                                         s7  normal (1,0,0) B
*   s3 N2 (1,1,1) straight from N1                        s8  powered down (0,0,0) B
*   s4 N0 (0,1,0) from N2 (two pins at once)
* N2 entered from a settled (1,0,1) is the testmode bench's order and is not repeated here (CI
* time: the transient keeps 100 ps steps throughout).
* A state with osc_en high lasts until the oscillator runs (osc_on high: in N2 entered from N0 or
* N1, ctrl first runs the servo for its settle time) and then 250 ns more; the others last a fixed
* time. The sequencer stops the transient at each state's end (stop / alter / resume), so each
* corner waits only as long as its own ctrl does. The node is connected before the pins leave a
* test state and removed after they enter one.
* A state latched when, over its last 100 ns, the mean differential port voltage is more than
* 50 mV from zero (its settled value with no mismatch: the servo nulls the test states, the bench
* node holds normal mode) or a port pin comes within 100 mV of a rail. Prints per state its mean
* (vdiff_mv_sK) and peak-to-peak (pp_mv_sK) differential voltage, the wait before the oscillator
* started (wait_us_sK), and the totals: latched (states that latched), osc_off (states with
* osc_en high and less than 10 mV p-p at their end).
.include $ROOT/benches/harness.inc
xdut inp inn iref nic_en osc_en test_sel clk vdd 0 vescel
* the deck's own settings, after the harness so that they override its defaults: a supply step at
* 10 ns with every pin low; the sequencer below writes the pins' waveforms
.param p_bench=0 a_in=0 t_up=10n p_nic=0 p_osc=0 p_tsel=0
* the receiver's node (200 ohm || 250 fF) through the bench's relay, closed while vbsw is high
vbsw bsw 0 pwl(0 1 1 1)
sbn inp xbn bsw 0 relay
.model relay sw vt=0.5 vh=0.1 ron=0.1 roff=1e13
rbn2 xbn inn {r_bench} noisy=0
cbn2 xbn inn {c_bench}
* time as a voltage, for the sequencer's stop conditions (time steps of at most 100 ps: with 0.2 or
* 1 ns the oscillating states stop on 'timestep too small', even with trtol 1)
vtim tnow 0 pwl(0 0 1 1)
.control
set num_threads=1
save inp inn vdd tnow bsw xdut.xtop.osc_on xdut.xtop.nic_on xdut.xtop.xctrl.rdy_b
* the state table (s0 .. s8): pins, bench node, and how a state ends (0: a fixed time dur;
* 1: osc_on high, then 250 ns; 2: ctrl's settle done (rdy_b low), then 1 us). Fixed times: power-up
* 0.5 us from the supply step; s6 .. s8 0.3 us each, three judging windows: in (1,0,1) a trim held
* 0.1 V off balance moves the port past 50 mV within 2 ns of the step and settles there within
* 100 ns (tt), so a state that latches shows it well within 0.3 us
compose snic values 0 0 0 1 0 1 1 1 0
compose sosc values 0 1 1 1 1 1 0 0 0
compose stsl values 0 0 1 1 0 1 1 0 0
compose sbch values 1 0 0 0 0 0 0 1 1
compose send values 0 1 1 1 1 1 0 0 0
compose sdur values 0.5e-6 0 0 0 0 0 0.3e-6 0.3e-6 0.3e-6
let tosc = 250e-9
let nst = 9
let nlatch = 0
let noff = 0
let ok = 1
set pwn = ( 0 0 )
set pwo = ( 0 0 )
set pwt = ( 0 0 )
set pwb = ( 0 1 )
* s0: power-up with every pin low and the node on
stop when v(tnow) > 0.51u
* reltol 1e-3 (the sign-off's 1e-4 doubles the time points of the oscillating states): latched,
* osc_off and every state's mean agree with 1e-4 at tt
option reltol=1e-3
tran 10p 400u 0 100p
let k = 0
let te = 10n
let tw = 0
while k < nst
  * ---- the state k has ended at the last time point: judge it
  let np = length(time)
  let ts = time[np-1]
  if ok < 0.5
    echo "error: the transient stopped at $&ts s in state s$&k before the state's end (a failed time step, or an oscillator that never started)"
    break
  end
  let vddv = v(vdd)[np-1]
  let vd = v(inp) - v(inn)
  let t0 = ts - 100n
  let m = 1e3
  let vx = 1e3
  let vn = -1e3
  let pmin = -1
  let nmin = -1
  let pmax = 1e3
  let nmax = 1e3
  meas tran m avg vd from=$&t0 to=$&ts
  meas tran vx max vd from=$&t0 to=$&ts
  meas tran vn min vd from=$&t0 to=$&ts
  meas tran pmin min v(inp) from=$&t0 to=$&ts
  meas tran nmin min v(inn) from=$&t0 to=$&ts
  meas tran pmax max v(inp) from=$&t0 to=$&ts
  meas tran nmax max v(inn) from=$&t0 to=$&ts
  let mmv = m*1000
  let ppmv = (vx - vn)*1000
  echo "vdiff_mv_s$&k = $&mmv"
  echo "pp_mv_s$&k = $&ppmv"
  if sosc[k] > 0.5
    let twu = tw*1e6
    echo "wait_us_s$&k = $&twu"
  end
  let bad = 0
  if abs(m) > 0.05
    let bad = 1
  end
  if pmin < 0.1 or nmin < 0.1
    let bad = 1
  end
  if pmax > vddv - 0.1 or nmax > vddv - 0.1
    let bad = 1
  end
  if bad > 0.5
    echo "state s$&k latched: mean $&mmv mV, port pins $&pmin .. $&pmax V and $&nmin .. $&nmax V"
    let nlatch = nlatch + 1
  end
  if sosc[k] > 0.5 and ppmv < 10
    echo "state s$&k: osc_en high and no oscillation at its end"
    let noff = noff + 1
  end
  let k = k + 1
  if k >= nst
    break
  end
  * ---- enter state k: the node joins before the pins change, and leaves after them
  let tc = ts + 1n
  let tc1 = tc + 100p
  let tp = tc
  let tb = tc
  if sbch[k] > sbch[k-1]
    let tp = tc + 20n
  end
  if sbch[k] < sbch[k-1]
    let tb = tc + 20n
  end
  let tp1 = tp + 100p
  let tb1 = tb + 100p
  let a0 = snic[k-1]*vddv
  let a1 = snic[k]*vddv
  set pwn = ( $pwn $&tp $&a0 $&tp1 $&a1 )
  let a0 = sosc[k-1]*vddv
  let a1 = sosc[k]*vddv
  set pwo = ( $pwo $&tp $&a0 $&tp1 $&a1 )
  let a0 = stsl[k-1]*vddv
  let a1 = stsl[k]*vddv
  set pwt = ( $pwt $&tp $&a0 $&tp1 $&a1 )
  let a0 = sbch[k-1]
  let a1 = sbch[k]
  set pwb = ( $pwb $&tb $&a0 $&tb1 $&a1 )
  alter @vnic[pwl] = [ $pwn ]
  alter @vosc[pwl] = [ $pwo ]
  alter @vtsel[pwl] = [ $pwt ]
  alter @vbsw[pwl] = [ $pwb ]
  let te = tp
  let tw = 0
  * ---- run to the state's end
  * (stop conditions take the times with six digits: each end is checked to within 1 ns)
  delete all
  let tmin = te + 100n
  let th = vddv/2
  if send[k] = 0
    let tend = te + sdur[k]
    stop when v(tnow) > $&tend
    resume
    if time[length(time)-1] < tend - 1e-9
      let ok = 0
    end
  end
  if send[k] = 1
    stop when v(xdut.xtop.osc_on) > $&th when v(tnow) > $&tmin
    resume
    let np = length(time)
    let tw = time[np-1] - te
    if v(xdut.xtop.osc_on)[np-1] < th or time[np-1] < tmin - 1e-9
      let ok = 0
    end
    delete all
    let tend = time[np-1] + tosc
    stop when v(tnow) > $&tend
    resume
    if time[length(time)-1] < tend - 1e-9
      let ok = 0
    end
  end
  if send[k] = 2
    stop when v(xdut.xtop.xctrl.rdy_b) < $&th when v(tnow) > $&tmin
    resume
    let np = length(time)
    let tw = time[np-1] - te
    if v(xdut.xtop.xctrl.rdy_b)[np-1] > th or time[np-1] < tmin - 1e-9
      let ok = 0
    end
    let twu = tw*1e6
    echo "settle_us_s$&k = $&twu"
    delete all
    let tend = time[np-1] + 1e-6
    stop when v(tnow) > $&tend
    resume
    if time[length(time)-1] < tend - 1e-9
      let ok = 0
    end
  end
end
if ok > 0.5
  echo "osc_off = $&noff"
  echo "latched = $&nlatch"
end
.endc
.end
