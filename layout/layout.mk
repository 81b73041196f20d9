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

# The halves of every differential couple within 5% of each other in wiring capacitance, from
# the extraction at the end of each layout log. The check sits in build rather than in the
# GDS rule, because the layout fault must still build and reach LVS.
.PHONY: layout-balance

build: layout-balance

layout-balance: $(LAYOUTS)
	@status=0; for cell in $(LAYOUTS:build/layout/%.gds=%); do \
	  log=build/layout/$$cell.log; \
	  grep "^magic balance" $$log | sed "s/^magic balance/$$cell/"; \
	  grep -q "^magic balance: [0-9]* of [1-9]" $$log || { echo "$$cell: no capacitance balance in $$log"; status=1; }; \
	  grep "^magic unbalanced" $$log | sed "s/^magic unbalanced/$$cell out of balance/" | grep . && status=1; \
	done; exit $$status

# The picture in doc/ needs KLayout's Python module
PYTHON_EXE ?= python3

.PHONY: layout-png

layout-png: $(LAYOUTS)
	$(PYTHON_EXE) doc/plot_layout.py

# amp_loop on the drawn OTA and CMFB with their wire resistance extracted, beside the same run
# with capacitance only, outside CI. The table lands in doc/amp_rc.md.
AMP_RC_CORNERS ?= tt_27C_1v20,ss_0C_1v08,ss_85C_1v08,ff_0C_1v32,ff_85C_1v32

.PHONY: amp-rc

amp-rc: netlists layout-balance
	signoff sim signoff/hubcap_amp.toml amp_loop -j 2 --corner $(AMP_RC_CORNERS) --out build/amp_rc/c
	signoff sim layout/amp_rc.toml amp_loop -j 2 --corner $(AMP_RC_CORNERS) --out build/amp_rc/rc
	python3 scripts/amp_rc_table.py build/amp_rc
