# Drawn core: the OTA and CMFB from their Magic scripts

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := build/layout/hubcap_ota.gds build/layout/hubcap_cmfb.gds

.PHONY: layout

layout: $(LAYOUTS)

# Magic goes on after a script error, so the log must end with a clean DRC count
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@grep -q "^magic drc: 0 errors" build/layout/$*.log && test -s $@ \
	  || { grep -i "error\|magic drc" build/layout/$*.log | head -20; echo "no clean layout for $*"; rm -f $@; exit 1; }

# The picture in doc/ needs KLayout's Python module
PYTHON_EXE ?= python3

.PHONY: layout-png

layout-png: $(LAYOUTS)
	$(PYTHON_EXE) doc/plot_layout.py
