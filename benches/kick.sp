* kick: a 10 mV differential kick delivered at the port within 50 ps (a 45 ps current pulse through
* a 1 MOhm Norton source), in normal mode (bench node) and in the state with pins (1,0,1) (no bench
* node, test capacitor on, servo running); the residual is the largest deviation of the differential
* port voltage from its value before the kick, 15 to 20 ns later, as % of the delivered kick.
.include $ROOT/benches/harness.inc
xdut inp inn iref nic_en osc_en test_sel clk vdd 0 vescel
* the deck's own settings, after the harness so that they override its defaults
.param i_kick=40u t_k=5n
ikick inn inp pwl(0 0 {t_k} 0 {t_k+2.5p} {i_kick} {t_k+47.5p} {i_kick} {t_k+50p} 0)
rkick inp inn 1meg
.control
set num_threads=1
foreach st 0 1
  if $st = 0
    alterparam p_nic=1
    alterparam p_tsel=0
    alterparam p_bench=1
    alterparam i_kick=85u
  else
    alterparam p_nic=1
    alterparam p_tsel=1
    alterparam p_bench=0
    alterparam i_kick=32u
  end
  reset
  tran 2p 26n 0 10p
  let vd = v(inp)-v(inn)
  meas tran vpre avg vd from=4n to=5n
  let dv = abs(vd - vpre)
  meas tran kick max dv from=5.04n to=5.2n
  meas tran resid max dv from=20n to=25n
  let kmv = kick*1000
  let rp = 100*resid/kick
  echo "kick_mv_$st = $&kmv"
  echo "residual_pct_$st = $&rp"
  set kr$st = "$&rp"
end
let r0 = $kr0
let r1 = $kr1
let worst = r0
if r1 > r0
  let worst = r1
end
echo "residual_pct = $&worst"
.endc
.end
