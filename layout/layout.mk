# Drawn core (kutal_core): included by the project's Makefile, run from the project's root.
#   make layout        build/layout/kutal_core.gds
#   make extract       build/layout/kutal_core_extracted.spice, with the input wells' capacitance
#   make layout-plot   doc/img/layout.png
#   make wiring        doc/results/wiring.md, the wiring resistance of the budgeted paths
LAYOUT_DIR   := build/layout
MAGIC_RC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PY   ?= $(PYTHON_EXE)
CORE_SPICE   := spice/kutal_cg.sp spice/kutal_sum.sp spice/kutal_core.sp
CORE_CONFIG  := signoff/kutal_core.toml

.PHONY: layout extract layout-plot wiring
layout: $(LAYOUT_DIR)/kutal_core.gds
extract: $(LAYOUT_DIR)/kutal_core_extracted.spice
layout-plot: doc/img/layout.png

# Magic writes the GDS only when the whole script ran, so a missing file is the failure.
$(LAYOUT_DIR)/kutal_core_magic.gds: layout/kutal_core.tcl
	mkdir -p $(LAYOUT_DIR)/magic
	rm -f $@
	cd $(LAYOUT_DIR)/magic && KUTAL_GDS=$(CURDIR)/$@ magic -dnull -noconsole -rcfile $(MAGIC_RC) \
	    $(CURDIR)/layout/kutal_core.tcl < /dev/null > $(CURDIR)/$(LAYOUT_DIR)/magic.log 2>&1
	@test -f $@ || { tail -20 $(LAYOUT_DIR)/magic.log; echo "layout: magic wrote no GDS" >&2; exit 1; }

$(LAYOUT_DIR)/kutal_core.gds: $(LAYOUT_DIR)/kutal_core_magic.gds layout/markers.py
	$(KLAYOUT_PY) layout/markers.py $< $@ --bodies $(LAYOUT_DIR)/kutal_core_bodies.txt

$(LAYOUT_DIR)/kutal_core_extracted.spice: $(LAYOUT_DIR)/kutal_core.gds $(CORE_SPICE) \
        layout/wells.py $(CORE_CONFIG)
	signoff extract -D extracted= $(CORE_CONFIG) kutal_core
	$(KLAYOUT_PY) layout/wells.py --gds $(LAYOUT_DIR)/kutal_core.gds \
	    --netlist build/extracted/kutal_core.spice --out $@

doc/img/layout.png: $(LAYOUT_DIR)/kutal_core.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=$@

# A design table, not a gate: the script fails only when it cannot compute a figure.
wiring: extract
	$(PYTHON) tools/wiring.py $(LAYOUT_DIR)/kutal_core_extracted.spice --out doc/results/wiring.md \
	    --bodies $(LAYOUT_DIR)/kutal_core_bodies.txt --command "make wiring"
