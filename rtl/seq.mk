SEQ_BUILD := build/seq
SEQ_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: seq seq-check

seq: $(SEQ_BUILD)/cusp_seq.spice

$(SEQ_BUILD)/cusp_seq.v $(SEQ_BUILD)/cusp_seq.json &: rtl/cusp_seq.sv rtl/synth.sh
	sh rtl/synth.sh

$(SEQ_BUILD)/cusp_seq.spice: $(SEQ_BUILD)/cusp_seq.json rtl/netlist_spice.py
	python3 rtl/netlist_spice.py --cells $(SEQ_CELLS) $< $@

# block bench of the sequencer on transistors, typical corner
seq-check: seq
	cd tests && ngspice -b seq_check.sp | grep -E '^[a-z_]+ += '
