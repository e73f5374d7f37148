* vescel_count: the test-mode counter (rtl/vescel_counter.sv) for a bench, run in Icarus
* through ngspice's d_cosim. Bench part only: its bridges and the weighted sum are ideal.
*
* Pins (analog):  ref_clk osc_clk rst_n  in;  done cnt  out.
*   cnt  = count in volts, 1 V per count (v(cnt) = 200 means 200 oscillator cycles);
*          a behavioural sum of the 16 dac bridge outputs weighted by 2^i.
*   done = 0 / 1 V; rises when the count is valid (settle + window + handshake).
* Parameters: vth (default 0.6 = VDD/2 at tt): the adc bridges' single threshold
*   (in_low = in_high, so no band reaches Icarus as x); pass vth={vdd/2} at other corners.
*
* Build first: `make rtl` (from the project root) writes the Icarus image
* $ROOT/build/rtl/vescel_counter (and checks that ngspice's code-model folder holds ivlng.vpi).
* Include this file as `.include $ROOT/benches/counter.inc`: signoff replaces $ROOT here too
* and copies the image into the run folder (sim_args becomes ./cosimNNN). ivlng.so loads
* ivlng.vpi from the code-model folder compiled into it (/usr/local/lib/ngspice here), so
* no lib_args and no IVERILOG_VPI_MODULE_PATH are needed. Traps, both seen: ngspice lowers
* the case of these strings, so a path with capitals is not found; and a missing image or
* VPI file makes ngspice hang with outputs at 0, so a bench checks that done rose.
* Outside signoff (scratch decks), replace $ROOT by the absolute project root (lower case).
* Settle and window are the RTL's defaults, SETTLE = 20 and WINDOW = 100 ref cycles: with a
* 100 MHz ref_clk the window opens 200 ns after rst_n rises, closes 1 us later, and done rises
* some 40 ns after that (handshake); for other values build a second image with -P (mk/rtl.mk).
*
* Reset: rst_n must start high, fall and then rise, all after t = 0. The cosim's inputs start at
* 0 with no event, so a level held low from t = 0 is no edge: the asynchronous reset never fires,
* the osc domain (whose first clk edge may come after the release) stays unknown and done never
* rises (RV6). The fall gives both clock domains their reset edge.
* Bridge delays are 10 ps, not the 1 ns defaults; the cosim's output delay stays at 1 ns, longer
* than any time step of a deck (tmax 100 ps in the testmode bench; keep it so in every deck).
* d_cosim runs Icarus only once SPICE has accepted a step, and posts a counter output at once only
* when Icarus made it at most `delay` before the end of that step; otherwise it rejects the step
* and asks for a shorter one that ends delay/3 after the output. Icarus cannot go back: when SPICE
* rejected the shorter step in turn (truncation error) and took a still shorter one, ending before
* the output, the run reported "time reversal ... in Icarus Shim VPI" and "XSPICE time is behind
* vtime" (10 ps delay: three of 93 mismatch runs, as done rose; the same without the dac bridges).
* With the delay longer than tmax no step is cut for the counter. The count and done reach the
* analog side 1 ns late, after the window that they report; the counter's inputs keep their 10 ps
* timing, so what it counts does not change.

.subckt vescel_count ref_clk osc_clk rst_n done cnt vth=0.6
aadc [rst_n ref_clk osc_clk] [d_rst_n d_ref d_osc] cnt_adc
.model cnt_adc adc_bridge in_low={vth} in_high={vth} rise_delay=10p fall_delay=10p

* inputs in port order (rst_n ref_clk osc_clk); outputs count[15] first, then done
acnt [d_rst_n d_ref d_osc]
+ [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 d_done] cnt_cosim
.model cnt_cosim d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/rtl/vescel_counter"]

adac [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d_done]
+ [b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 done] cnt_dac
.model cnt_dac dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p

bcnt cnt 0 v = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6)
+ + 128*v(b7) + 256*v(b8) + 512*v(b9) + 1024*v(b10) + 2048*v(b11) + 4096*v(b12)
+ + 8192*v(b13) + 16384*v(b14) + 32768*v(b15)
.ends vescel_count
