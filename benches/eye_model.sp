* eye_model: a 10 Gb/s PRBS current through the bench node with the NIC's port model across it,
* and through the powered-down node, side by side (python -m vescel.eye model; Long records,
* "Eye with the port model"). Both nodes are linear parts only: the bench's R and C, the
* powered-down circuit's port admittance as the RC network `offport` fitted at this corner, and on
* the model node the compiled Verilog-A model (model/vescel_port.va) with the parameters fitted at
* this corner, so that model node = powered-down node + Y_nic. The differential port is drawn
* single-ended: every part is a two-terminal admittance across the port.
* eye_fit.inc and eye_src.txt are written into the run folder by python -m vescel.eye.
.include eye_fit.inc
* the sent current (A), PWL points from eye_src.txt: NRZ +-50 uA, 20 ps edges, 100 ps UI
asrc %vd([src 0]) prbs_src
.model prbs_src filesource (file="eye_src.txt" amploffset=[0] amplscale=[1] timeoffset=0
+ timescale=1 timerelative=false amplstep=false)
* powered-down node: the source's current into noff
goff 0 noff src 0 1
rboff noff 0 {eye_rb}
cboff noff 0 {eye_cb}
xoff noff 0 offport
* model node: the same, and the NIC's port model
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
* 2 ps steps at most: 50 a UI, 10 an edge; only the two nodes read are kept
save v(nmod) v(noff)
tran 1p $&t_stop 0 2p
wrdata eye_model.dat v(nmod) v(noff)
.endc
.end
