* noise: the port's differential short-circuit noise current at 1 GHz, referred to the bench's
* Norton source current, bench resistor noiseless, NIC enabled (.noise; KLU not used).
.include $ROOT/benches/harness.inc
xdut inp inn iref nic_en osc_en test_sel clk vdd 0 vescel
.control
set num_threads=1
noise v(inp,inn) iin lin 1 1e9 1e9
setplot noise1
let f1 = frequency
echo "noise_f_hz = $&f1"
let pa = inoise_spectrum*1e12
echo "in_pa_rthz = $&pa"
.endc
.end
