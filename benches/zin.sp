* zin: the port's differential admittance with the NIC on and off (.ac, normal mode, bench node in
* place); the post-script turns Y_on and Y_off into C_neg and R_neg as the specification's section 9
* defines them. Also prints the operating point by node voltages (source node, sink cascode's
* source, port CM, vcm). The devices' own figures (headroom, sink resistance) need device probes,
* which an extracted core does not keep: they are the headroom bench's, on the schematic.
.include $ROOT/benches/zin.inc
.end
