# The drawn core: layout/core.tcl places and wires it with the kit's Magic device generators and
# writes the drawn path table (build/layout/core_paths.txt: squares and cuts of the NIC's gate,
# port and source paths, read by the path-resistance bench), layout/gds_fix.py adds the resistor
# marker layers that Magic leaves out, layout/match.py checks the drawn matching, layout/png.py
# renders the datasheet's picture. The GDS and the table stay under build/ (never committed).
MAGIC_RC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout
layout: build/layout/core.gds build/layout/core_paths.txt build/layout/match.txt docs/img/core_layout.png

# The sign-off reads the GDS (signoff/vescel_core.toml), so the default build makes it.
all: layout

build/layout/core.gds: layout/core.tcl layout/gds_fix.py
	@mkdir -p build/layout
	@rm -f build/layout/core_magic.gds build/layout/core_paths.txt
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1
	@! grep -q "Error\|error:" build/layout/magic.log || { grep -i "error" build/layout/magic.log; exit 1; }
	@test -s build/layout/core_magic.gds || { echo "magic wrote no GDS; see build/layout/magic.log"; exit 1; }
	@test -s build/layout/core_paths.txt || { echo "magic wrote no path table; see build/layout/magic.log"; exit 1; }
	$(PYTHON_EXE) layout/gds_fix.py build/layout/core_magic.gds $@

# written with the GDS by the same Magic run
build/layout/core_paths.txt: build/layout/core.gds
	@test -s $@

docs/img/core_layout.png: build/layout/core.gds layout/png.py
	@mkdir -p docs/img
	$(PYTHON_EXE) layout/png.py $< $@

# The drawn matching (design review RV13), read from the GDS: every matched pair's units share a
# centroid and have dummies at both ends (layout/match.py). Its report is kept only when it passes,
# so a miss fails every `make layout` until it is cured.
build/layout/match.txt: build/layout/core.gds layout/match.py
	$(PYTHON_EXE) layout/match.py $< --rcfile $(MAGIC_RC) > $@.tmp || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	@cat $@.tmp; mv $@.tmp $@
