# SEQUENCER NETLIST
PDK_ROOT ?= /opt/pdk
SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_LIB := $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_CELLS := $(SC_HD)/spice/sky130_fd_sc_hd.spice
SEQ_PORTS := clk en bias_ok q pd pdb rst_int clk_cmp dout ready
# The cells that stay transistors where the other cells are co-simulated: the en drivers, and the
# three clock gates, which set clk_cmp's delay from clk and its edge, so the sample instant.
SEQ_KEPT := pd_driver pdb_driver sync_gate run_gate cmp_gate

build/seq/cells.lib: $(SEQ_LIB)
	mkdir -p build/seq
	ln -sf $(SEQ_LIB) $@

build/seq.json: rtl/seq.sv scripts/synth_seq.ys build/seq/cells.lib
	yosys -q -l build/seq/synth.log -s scripts/synth_seq.ys

build/seq.spice: build/seq.json scripts/netlist_spice.py $(SEQ_CELLS)
	python3 scripts/netlist_spice.py --json build/seq.json --cells $(SEQ_CELLS) \
		--top seq --ports "$(SEQ_PORTS)" --output $@

# CO-SIMULATED SEQUENCER
# seq_cosim (build/seq_cosim.spice) keeps SEQ_KEPT as transistor cells and runs the others in
# Icarus (build/seq_cosim/seq_logic.vvp, compiled from the kit's functional cell models);
# baudwake_cosim is the macro on it. seq_split is the whole cell netlist with the co-simulated
# cells on their own supply pin, for the idd row's cell current.
SEQ_COSIM := build/seq_cosim.spice build/seq_cosim/seq_logic.v build/seq_split.spice build/baudwake_cosim.spice

$(SEQ_COSIM) &: build/seq.json scripts/seq_cosim.py scripts/netlist_spice.py blocks/baudwake.spice $(SEQ_CELLS) $(SEQ_LIB)
	mkdir -p build/seq_cosim
	python3 scripts/seq_cosim.py --json build/seq.json --cells $(SEQ_CELLS) --liberty $(SEQ_LIB) \
		--top seq --ports "$(SEQ_PORTS)" --keep "$(SEQ_KEPT)" \
		--cosim build/seq_cosim.spice --verilog build/seq_cosim/seq_logic.v \
		--split build/seq_split.spice --macro blocks/baudwake.spice build/baudwake_cosim.spice

# -s names the root: the kit's library file leaves every unused cell as another root otherwise,
# and ngspice's shim then reads the wrong module's ports.
build/seq_cosim/seq_logic.vvp: build/seq_cosim/seq_logic.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s seq_logic -o $@ \
		$(SC_HD)/verilog/primitives.v $(SC_HD)/verilog/sky130_fd_sc_hd.v $<

.PHONY: seq
seq: build/seq.spice $(SEQ_COSIM) build/seq_cosim/seq_logic.vvp
