* system: the whole circuit from a supply ramp, powered down and NIC enabled; a 100 uA differential
* current step with 20 ps edges through the bench's Norton source at t = 2 us; 10-90% rise time of
* the differential port voltage in each run, and their ratio (specification section 9). With the NIC
* enabled it also prints how far the NIC gates are from their bias just before the step (RV5), and
* fails above 5 mV.
.include $ROOT/benches/harness.inc
xdut inp inn iref nic_en osc_en test_sel clk vdd 0 vescel
* time marks every 5 ps for 600 ps after the step (breakpoints only: an unloaded source), so that
* the rise is resolved while the 2 us settling runs with long steps
vmark mark 0 pwl(0 0 {t_step+0p} 0 {t_step+5p} 1 {t_step+10p} 0 {t_step+15p} 1 {t_step+20p} 0 {t_step+25p} 1 {t_step+30p} 0 {t_step+35p} 1 {t_step+40p} 0 {t_step+45p} 1 {t_step+50p} 0 {t_step+55p} 1 {t_step+60p} 0 {t_step+65p} 1 {t_step+70p} 0 {t_step+75p} 1 {t_step+80p} 0 {t_step+85p} 1 {t_step+90p} 0 {t_step+95p} 1 {t_step+100p} 0 {t_step+105p} 1 {t_step+110p} 0 {t_step+115p} 1 {t_step+120p} 0 {t_step+125p} 1 {t_step+130p} 0 {t_step+135p} 1 {t_step+140p} 0 {t_step+145p} 1 {t_step+150p} 0 {t_step+155p} 1 {t_step+160p} 0 {t_step+165p} 1 {t_step+170p} 0 {t_step+175p} 1 {t_step+180p} 0 {t_step+185p} 1 {t_step+190p} 0 {t_step+195p} 1 {t_step+200p} 0 {t_step+205p} 1 {t_step+210p} 0 {t_step+215p} 1 {t_step+220p} 0 {t_step+225p} 1 {t_step+230p} 0 {t_step+235p} 1 {t_step+240p} 0 {t_step+245p} 1 {t_step+250p} 0 {t_step+255p} 1 {t_step+260p} 0 {t_step+265p} 1 {t_step+270p} 0 {t_step+275p} 1 {t_step+280p} 0 {t_step+285p} 1 {t_step+290p} 0 {t_step+295p} 1 {t_step+300p} 0 {t_step+305p} 1 {t_step+310p} 0 {t_step+315p} 1 {t_step+320p} 0 {t_step+325p} 1 {t_step+330p} 0 {t_step+335p} 1 {t_step+340p} 0 {t_step+345p} 1 {t_step+350p} 0 {t_step+355p} 1 {t_step+360p} 0 {t_step+365p} 1 {t_step+370p} 0 {t_step+375p} 1 {t_step+380p} 0 {t_step+385p} 1 {t_step+390p} 0 {t_step+395p} 1 {t_step+400p} 0 {t_step+405p} 1 {t_step+410p} 0 {t_step+415p} 1 {t_step+420p} 0 {t_step+425p} 1 {t_step+430p} 0 {t_step+435p} 1 {t_step+440p} 0 {t_step+445p} 1 {t_step+450p} 0 {t_step+455p} 1 {t_step+460p} 0 {t_step+465p} 1 {t_step+470p} 0 {t_step+475p} 1 {t_step+480p} 0 {t_step+485p} 1 {t_step+490p} 0 {t_step+495p} 1 {t_step+500p} 0 {t_step+505p} 1 {t_step+510p} 0 {t_step+515p} 1 {t_step+520p} 0 {t_step+525p} 1 {t_step+530p} 0 {t_step+535p} 1 {t_step+540p} 0 {t_step+545p} 1 {t_step+550p} 0 {t_step+555p} 1 {t_step+560p} 0 {t_step+565p} 1 {t_step+570p} 0 {t_step+575p} 1 {t_step+580p} 0 {t_step+585p} 1 {t_step+590p} 0 {t_step+595p} 1 {t_step+600p} 0)
rmark mark 0 1meg
* the deck's own settings, after the harness so that they override its defaults
.param t_up=100n t_step=2u i_step=100u
.control
set num_threads=1
foreach st 0 1
  alterparam p_nic=$st
  reset
  tran 1n 2.01u 0 1n
  let vd = v(inp)-v(inn)
  meas tran v0 avg vd from=1.95u to=2u
  meas tran vf avg vd from=2.004u to=2.006u
  let l10 = v0 + 0.1*(vf - v0)
  let l90 = v0 + 0.9*(vf - v0)
  let ok = abs(vf - v0)
  let okmv = ok*1000
  echo "step_mv_$st = $&okmv"
  meas tran t10 when vd=l10 rise=1 from=2u
  meas tran t90 when vd=l90 rise=1 from=2u
  let tr = (t90 - t10)*1e12
  echo "rise_ps_$st = $&tr"
  set tr$st = "$&tr"
  if $st = 1
  * RV5: the NIC gates must sit at their bias (vgt) by the measurement time; above 5 mV the run fails
  let dg1 = abs(v(xdut.xtop.xcore.g1) - v(xdut.xtop.vgt))
  let dg2 = abs(v(xdut.xtop.xcore.g2) - v(xdut.xtop.vgt))
  meas tran dga max dg1 from=1.95u to=2u
  meas tran dgb max dg2 from=1.95u to=2u
  let dgmv = max(dga, dgb)*1000
  echo "gate_settle_mv = $&dgmv"
  if dgmv > 5
    echo "error: the NIC gates are $&dgmv mV from their bias at the measurement time (limit 5 mV, RV5)"
    quit 1
  end
  end
end
let ratio = $tr0 / $tr1
echo "rise_ratio = $&ratio"
.endc
.end
