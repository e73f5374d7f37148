* power: mean supply power, normal mode, NIC enabled, test mode off, over 100 ns after settling in a
* transient from a supply ramp (the bench reference current is counted: it is drawn from vdd).
* Also prints how far the NIC gates are from their bias over the same 100 ns (RV5), and fails above 5 mV.
.include $ROOT/benches/harness.inc
xdut inp inn iref nic_en osc_en test_sel clk vdd 0 vescel
* the deck's own settings, after the harness so that they override its defaults
.param t_up=100n
.control
set num_threads=1
tran 1n 2.1u 0 1n
let p = -v(vdd)*i(vsup)
meas tran pavg avg p from=2u to=2.1u
let pmw = pavg*1000
echo "p_mw = $&pmw"
* RV5: the NIC gates must sit at their bias (vgt) by the measurement time; above 5 mV the run fails
let dg1 = abs(v(xdut.xtop.xcore.g1) - v(xdut.xtop.vgt))
let dg2 = abs(v(xdut.xtop.xcore.g2) - v(xdut.xtop.vgt))
meas tran dga max dg1 from=2u to=2.1u
meas tran dgb max dg2 from=2u to=2.1u
let dgmv = max(dga, dgb)*1000
echo "gate_settle_mv = $&dgmv"
if dgmv > 5
  echo "error: the NIC gates are $&dgmv mV from their bias at the measurement time (limit 5 mV, RV5)"
  quit 1
end
.endc
.end
