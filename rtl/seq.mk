# sequencer: Icarus image for d_cosim and the sg13g2_stdcell netlist

STDCELL := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell
SEQ_PINS := CLK EN PD_B INIT RST SMP CFV XFER LSH TRK EXC RDY

seq: build/seq/hubcap_seq.vvp build/netlist/hubcap_seq.spice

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
