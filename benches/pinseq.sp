* pinseq (a long record, not in CI; DR9): the pin sequence N2 (1,1,1) -> N1 (0,1,1) -> N0 (0,1,0)
* and back N0 -> N1 -> N2, 1 us a state, no bench node, from a DC start in (1,0,1) where the servo
* has settled. Prints, for each state, the mean differential port voltage over its last 200 ns, its
* largest excursion, and the port CM: a latch shows as a rail-to-rail difference.
.include $ROOT/benches/harness.inc
xdut inp inn iref nic_en osc_en test_sel clk vdd 0 vescel
* the deck's own settings, after the harness so that they override its defaults
.param p_bench=0 a_in=0
* the pins' sequence replaces the harness's static levels (values for VDD = 1.2 V: a tt record)
.control
set num_threads=1
alter @vnic[pwl] = [ 0 1.2 1u 1.2 1.0001u 0 4u 0 4.0001u 1.2 ]
alter @vosc[pwl] = [ 0 0 10n 0 10.1n 1.2 ]
alter @vtsel[pwl] = [ 0 1.2 2u 1.2 2.0001u 0 3u 0 3.0001u 1.2 ]
tran 10p 5u 0 100p
let vd = v(inp)-v(inn)
let vc = (v(inp)+v(inn))/2
foreach k 1 2 3 4 5
  let t1 = $k*1u - 10n
  let t0 = t1 - 200n
  let ts = t1 - 990n
  meas tran vdm avg vd from=$&t0 to=$&t1
  meas tran vdx max vd from=$&ts to=$&t1
  meas tran vdn min vd from=$&ts to=$&t1
  meas tran vcm avg vc from=$&t0 to=$&t1
  let a = vdm*1000
  let b = vdx*1000
  let c = vdn*1000
  echo "vdiff_mean_mv_seg$k = $&a"
  echo "vdiff_max_mv_seg$k = $&b"
  echo "vdiff_min_mv_seg$k = $&c"
  echo "cm_v_seg$k = $&vcm"
end
.endc
.end
