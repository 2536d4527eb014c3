# SEQUENCER NETLIST
PDK_ROOT ?= /opt/pdk
SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_LIB := $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_CELLS := $(SC_HD)/spice/sky130_fd_sc_hd.spice
SEQ_PORTS := clk en bias_ok q pd pdb rst_int clk_cmp dout ready

build/seq/cells.lib: $(SEQ_LIB)
	mkdir -p build/seq
	ln -sf $(SEQ_LIB) $@

build/seq.json: rtl/seq.sv scripts/synth_seq.ys build/seq/cells.lib
	yosys -q -l build/seq/synth.log -s scripts/synth_seq.ys

build/seq.spice: build/seq.json scripts/netlist_spice.py $(SEQ_CELLS)
	python3 scripts/netlist_spice.py --json build/seq.json --cells $(SEQ_CELLS) \
		--top seq --ports "$(SEQ_PORTS)" --output $@

.PHONY: seq
seq: build/seq.spice
