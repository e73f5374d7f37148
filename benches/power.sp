* power: mean supply power, normal mode, NIC enabled, test mode off, over 100 ns after settling in a
* transient from a supply ramp (the bench reference current is counted: it is drawn from vdd).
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
.endc
.end
