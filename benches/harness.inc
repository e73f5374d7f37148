* Vescel bench harness, included by every deck: supply, reference current, the three static pins
* through 1 kOhm with 100 ps edges, the counter input's load on clk, and the
* bench node (200 ohm || 250 fF differential across the port, specification section 3) with its
* Norton source `iin` (AC and step stimulus set by each deck through the parameters below).
* Each deck instantiates the circuit itself: `xdut inp inn iref nic_en osc_en test_sel clk vdd 0 vescel`.
* Parameters: p_nic p_osc p_tsel (pin levels 0/1; s_nic s_osc s_tsel the levels before t_pin), p_bench (1: bench node present), t_up (supply
* ramp time, 0 for a DC start), i_step, t_step (the Norton source's current step, 20 ps edges).
.param p_nic=1 p_osc=0 p_tsel=0 p_bench=1 t_up=0 i_step=0 t_step=1 r_bench=200 c_bench=250f a_in=1
.include $ROOT/spice/vescel.spice
vsup vdd 0 pwl(0 {t_up > 0 ? 0 : vdd} {t_up+1p} {vdd})
iref vdd iref 50u
* pins: from level s_X (default: p_X for a DC start, 0 with a supply ramp) to p_X at t_up + t_X
* (t_nic, t_osc, t_tsel; default t_pin)
.param t_pin=0 s_nic={t_up > 0 ? 0 : p_nic} s_osc={t_up > 0 ? 0 : p_osc} s_tsel={t_up > 0 ? 0 : p_tsel}
.param t_nic={t_pin} t_osc={t_pin} t_tsel={t_pin}
vnic nic_s 0 pwl(0 {s_nic*vdd} {t_up+t_nic+1p} {s_nic*vdd} {t_up+t_nic+101p} {p_nic*vdd})
vosc osc_s 0 pwl(0 {s_osc*vdd} {t_up+t_osc+1p} {s_osc*vdd} {t_up+t_osc+101p} {p_osc*vdd})
vtsel tsel_s 0 pwl(0 {s_tsel*vdd} {t_up+t_tsel+1p} {s_tsel*vdd} {t_up+t_tsel+101p} {p_tsel*vdd})
rirefp vdd iref 10meg
rnic nic_s nic_en 1k
rosc osc_s osc_en 1k
rtsel tsel_s test_sel 1k
cclk clk 0 5f
* bench node: present in normal mode, removed in the test states (p_bench=0)
rbn inp inn {p_bench > 0.5 ? r_bench : 1e12} noisy=0
cbn inp inn {p_bench > 0.5 ? c_bench : 1e-18}
* Norton source: AC stimulus a_in (1 A; 0 in the loop-gain benches), a 20 ps-edged current step for .tran
iin inn inp dc 0 ac {a_in} pwl(0 0 {t_step} 0 {t_step+20p} {i_step})
