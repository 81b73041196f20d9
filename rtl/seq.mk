# sequencer: Icarus image for d_cosim and the sg13g2_stdcell netlist

STDCELL := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell
SEQ_PINS := CLK EN PD_B INIT RST SMP CFV XFER LSH TRK EXC RDY

seq: build/seq/hubcap_seq.vvp build/netlist/hubcap_seq.spice build/seq/hubcap_seq_gates.v

# The kit's cell models carry specify paths that Icarus reports as unsupported.
# They do not matter to a zero-delay model, so only other messages are shown.
build/seq/hubcap_seq.vvp: rtl/hubcap_seq.sv
	@mkdir -p build/seq
	iverilog -g2012 -gno-specify -s hubcap_seq -o $@ $< $(STDCELL)/verilog/sg13g2_stdcell.v \
	  > build/seq/iverilog.log 2>&1 || { cat build/seq/iverilog.log; rm -f $@; exit 1; }
	@grep -v 'sorry: ifnone with an edge-sensitive path' build/seq/iverilog.log || true

# Yosys scripts expand no environment variables, so the kit's Liberty is linked
# into build/seq under a fixed name.
build/seq/stdcell_typ.lib:
	@mkdir -p build/seq
	@test -f $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib || { echo "no typical Liberty in $(STDCELL)"; exit 1; }
	ln -sfn $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $@

build/seq/hubcap_seq_synth.json: rtl/hubcap_seq.sv scripts/synth_seq.ys build/seq/stdcell_typ.lib
	yosys -q -l build/seq/synth.log -s scripts/synth_seq.ys > /dev/null \
	  || { tail -20 build/seq/synth.log; rm -f $@; exit 1; }

build/netlist/hubcap_seq.spice: build/seq/hubcap_seq_synth.json scripts/seq_netlist.py
	@mkdir -p build/netlist
	python3 scripts/seq_netlist.py $< $(STDCELL)/spice/sg13g2_stdcell.spice \
	  --top hubcap_seq --pins "$(SEQ_PINS)" --command "make seq (scripts/synth_seq.ys, scripts/seq_netlist.py)" -o $@ \
	  || { rm -f $@; exit 1; }

# Self-checking bench and reset test, RTL and gate netlist in one image each.
# signoff runs them in its own folder, SIGNOFF_DIR.
SEQ_RUN ?= $(or $(SIGNOFF_DIR),build/seq)
SEQ_MODELS := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v

.PHONY: seq-bench seq-reset

# The gate netlist keeps the RTL's module name, so the benches read a renamed copy
build/seq/hubcap_seq_gates.v: build/seq/hubcap_seq_synth.json
	sed 's/^module hubcap_seq(/module hubcap_seq_gates(/' build/seq/hubcap_seq_synth.v > $@.tmp
	@grep -q '^module hubcap_seq_gates(' $@.tmp || { echo "no module hubcap_seq in build/seq/hubcap_seq_synth.v"; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

seq-bench: build/seq/hubcap_seq_gates.v
	@$(call seq_run,hubcap_seq_tb)

seq-reset: build/seq/hubcap_seq_gates.v
	@$(call seq_run,hubcap_seq_reset_tb)

# Compile and run one bench; figures come from the bench alone, after its last check
define seq_run
mkdir -p $(SEQ_RUN) && \
iverilog -g2012 -gno-specify -s $(1) -o $(SEQ_RUN)/$(1).vvp tb/$(1).sv rtl/hubcap_seq.sv \
  build/seq/hubcap_seq_gates.v $(SEQ_MODELS) > $(SEQ_RUN)/$(1).iverilog.log 2>&1 \
  || { grep -v 'sorry: ifnone with an edge-sensitive path' $(SEQ_RUN)/$(1).iverilog.log; exit 1; }; \
vvp -n $(SEQ_RUN)/$(1).vvp
endef
