* eye_tr: a 10 Gb/s PRBS current through the bench node of the whole circuit (harness: bench node
* in place), NIC on, then powered down; in the same runs, the same current through the linear
* model node and powered-down node of benches/eye_model.sp, so that the three share their time
* points (python -m vescel.eye transistors; Long records, "Eye with the port model").
* eye_fit.inc and eye_src.txt are written into the run folder by python -m vescel.eye.
.include $ROOT/benches/harness.inc
xdut inp inn iref nic_en osc_en test_sel clk vdd 0 vescel
.include eye_fit.inc
* the sent current (A), PWL points from eye_src.txt: NRZ +-50 uA, 20 ps edges, 100 ps UI; the
* harness's own Norton source stays at 0 (i_step=0)
asrc %vd([src 0]) prbs_src
.model prbs_src filesource (file="eye_src.txt" amploffset=[0] amplscale=[1] timeoffset=0
+ timescale=1 timerelative=false amplstep=false)
* the circuit's bench node: the current into inp, out of inn
gtr inn inp src 0 1
* powered-down node and model node, as in benches/eye_model.sp
goff 0 noff src 0 1
rboff noff 0 {eye_rb}
cboff noff 0 {eye_cb}
xoff noff 0 offport
gmod 0 nmod src 0 1
rbmod nmod 0 {eye_rb}
cbmod nmod 0 {eye_cb}
xoffm nmod 0 offport
nnic nmod 0 vport
.control
pre_osdi vescel_port.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
* NIC on (1), powered down (0); each from its own .op at zero current
set eye_states = ( 1 0 )
foreach st $eye_states
  alterparam p_nic=$st
  reset
  * only the four nodes read: a whole-circuit PRBS15 keeps gigabytes of vectors otherwise
  save v(inp) v(inn) v(nmod) v(noff)
  tran 1p $&t_stop 0 2p
  let vtr = v(inp)-v(inn)
  if $st = 1
    wrdata eye_tr_on.dat vtr v(nmod) v(noff)
  else
    wrdata eye_tr_off.dat vtr v(nmod) v(noff)
  end
end
.endc
.end
