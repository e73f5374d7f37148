* Vescel top level: floating negative-capacitance cell with its test mode.
* Hand-written SPICE above the xschem leaf cells (build/netlist/*.spice, made by `make netlist`).
* Ports: inp inn     the differential port (receiver input node)
*        iref        bench reference current, 50 uA sourced into the pin
*        nic_en osc_en test_sel   static pins (architecture section 4)
*        clk         oscillator clock for the counter (CMOS)
*        vdd vss
.subckt vescel inp inn iref nic_en osc_en test_sel clk vdd vss
xtop inp inn iref nic_en osc_en test_sel clk vdd vss pg pg vc vc vescel_open
.ends vescel

* The same circuit with its two feedback loops' break points brought out: pgo/pgi (CMFB OTA output
* and the gates it drives) and vc/vci (servo hold capacitor and the trim source's gate). vescel joins
* each pair; the cmfb and servo benches insert their double-injection probe between them (DR6).
.subckt vescel_open inp inn iref nic_en osc_en test_sel clk vdd vss pgo pgi vc vci
* pin decode and switch ordering (DR9)
xctrl nic_en osc_en test_sel nic_on osc_on osc_onb tsw tswb sv_en sv_hold vdd vss ctrl
* bias tree; nic_on gates the NIC, CMFB and servo biases, drives vgt (the NIC gates' DC level) and
* fires the gates' precharge (preb) when it rises
xbias iref nic_on vbn vbc vgt vbp vbota vbosc vbsv vcm vdd vss preb bias
* the drawn unit: NIC and CMFB
xcore inp inn vgt vbn vbc vcm vbp vbota trp trn nic_on vdd vss pgo pgi preb core
* test-mode offset servo: trims the NIC's currents at the sink cascodes' sources trp/trn (issue 5,
* case 1), held while the oscillator runs (case 2)
xservo inp inn trp trn sv_en sv_hold vbsv vdd vss vc vci servo
* relaxation oscillator (RV6: osc.sch). Its currents reach the port through two transmission gates
* (m=4, ~1 kOhm at tt: in series with current sources their resistance sets no timing; ~5 fF of
* differential C_off); Cosc hangs on inp/inn themselves, switched at its far plates near vss, and
* the comparator reads inp/inn through its own current-free switches; its CM loop holds the port
* CM at vcm while it runs (a gate on vcm)
xosc outp outn vbosc osc_on clk vdd vss inp inn vcm osc
xtgp outp inp osc_on osc_onb vdd vss tgate m=4
xtgn outn inn osc_on osc_onb vdd vss tgate m=4
* test capacitor: 2 x 400 fF cap_cmim (200 fF across the port), switched at the far plates near
* vss where the gate has full drive (DR5: R <= 150 ohm). Its series R is also the NIC-on test
* states' damping at the top of the band (RV7): the branch's real part w^2 R C^2 / (1 + (w R C)^2)
* peaks at w C_test / 2 (6.3 mS at 10 GHz, R = 80 ohm), against the NIC's -5.6 to -6.1 mS there.
* The switch alone (m=8) spread 71 to 124 ohm over the corners, past that peak at the slow ones;
* m=12 with two 12.5 ohm rppd (little spread) gave 71 (ff_cold) to 109 ohm (ss_hot). Both far
* plates sit at vss, where the tgate's PMOS half has no drive and only adds junction and overlap
* capacitance on ta/tb, which the port sees through C_test with the switch open (RV9: 19 fF of
* C_off): the switch is the tgate's NMOS half alone (12u, Vgs = VDD), which takes
* the branch's share of C_off down by 8.4 fF (schematic, tt) at the same NMOS width.
* Weak pull-downs hold ta/tb when the switch is open.
xct1 inp ta cap_cmim w=16.33u l=16.33u m=1
xct2 inn tb cap_cmim w=16.33u l=16.33u m=1
xrsa ta tas vss rppd w=16e-6 l=0.5e-6 m=1 b=0
xrsb tb tbs vss rppd w=16e-6 l=0.5e-6 m=1 b=0
xts tas tsw tbs vss sg13_lv_nmos w=12u l=0.13u ng=4 m=1
xrpa ta vss vss rhigh w=0.5e-6 l=67.6e-6 m=1 b=0
xrpb tb vss vss rhigh w=0.5e-6 l=67.6e-6 m=1 b=0
* wire-load estimates: port wiring to the oscillator switches and the test capacitor, the test
* capacitor's bottom plates (about 2% of 400 fF to substrate), and the long bias nets. The drawn
* core's own port wiring (~100 fF a pin: the PMOS sources' strips, sp, vss and the gate tracks
* beside it) is in its extraction; outside it, each pin runs ~75 um of 1 um Metal4 from the core's
* edge (a 185 um square) to C_test and the oscillator's switches: 8.9 aF/um^2 of area and
* 2 x 29 aF/um of fringe to substrate (the kit's Magic extraction tech) give ~5 fF a pin.
xwp inp vss cparasitic c=5f
xwn inn vss cparasitic c=5f
xwta ta vss cparasitic c=8f
xwtb tb vss cparasitic c=8f
xwop outp vss cparasitic c=3f
xwon outn vss cparasitic c=3f
xwvg vgt vss cparasitic c=5f
xwvcm vcm vss cparasitic c=5f
xwclk clk vss cparasitic c=5f
.ends vescel_open
