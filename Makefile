CONFIG := signoff/cusp.toml
CORNER ?= tt
VDD ?=
TEMP ?=
SMALL_SIGNAL := ac noise psrr loops
IIP3_POWERS := -45,-40,-35,-30,-25,-20
COMPRESS_POWERS := -20,-15,-10,-7.5,-5,-2.5,0,2.5,5
GAIN_MODES := 0,1
IIP3_JOBS ?= 2
IIP3_FLAGS ?=

# a corner of the configuration by name, or a process name at its cold corner
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
corner := $(or $(filter $(CORNER),$(CORNERS)),$(if $(filter $(CORNER),ss ff),$(CORNER)_cold))
at := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP)) $(if $(GAIN_LO),--at gain_lo=$(GAIN_LO))

include rtl/seq.mk

.PHONY: all check-corner sim wake iip3 plots test layout pex noise-shares schematic-figures pad-figures rc-figures model seq-sim wake-delay flow clean

all: seq

check-corner:
	@test -n "$(corner)" || { echo "error: unknown corner '$(CORNER)'; use tt, ss, ff or one of $(CORNERS)" >&2; exit 2; }

sim: check-corner
	@for bench in $(SMALL_SIGNAL); do \
	  signoff sim $(CONFIG) $$bench --corner $(corner) --samples 0 $(at) || exit 1; \
	done

wake: check-corner seq
	signoff sim $(CONFIG) wake --corner $(corner) $(at)

# two-tone and compression sweeps at typical in both gain modes, recorded with the runs that made
# them; IIP3_FLAGS=--schematic runs them on the schematic core
IIP3_FOLDER := build/iip3
iip3:
	@mkdir -p $(IIP3_FOLDER) results
	@for bench in iip3 compress; do \
	  powers=$$(if [ $$bench = iip3 ]; then echo "$(IIP3_POWERS)"; else echo "$(COMPRESS_POWERS)"; fi); \
	  rm -rf $(IIP3_FOLDER)/$$bench $(IIP3_FOLDER)/$$bench.log $(IIP3_FOLDER)/$$bench.status; \
	  echo "signoff sim $(CONFIG) $$bench --corner tt --at gain_lo=$(GAIN_MODES) --at pin_dbm=$$powers -j $(IIP3_JOBS) $(IIP3_FLAGS) --out $(IIP3_FOLDER)/$$bench"; \
	  signoff sim $(CONFIG) $$bench --corner tt --at gain_lo=$(GAIN_MODES) --at pin_dbm=$$powers -j $(IIP3_JOBS) $(IIP3_FLAGS) \
	    --out $(IIP3_FOLDER)/$$bench > $(IIP3_FOLDER)/$$bench.log 2>&1; \
	  echo $$? > $(IIP3_FOLDER)/$$bench.status; \
	done
	python3 benches/iip3_sweep.py $(IIP3_FOLDER)/iip3 $(IIP3_FOLDER)/compress results/iip3_sweep.txt \
	  --modes $(GAIN_MODES) --iip3-powers=$(IIP3_POWERS) --compress-powers=$(COMPRESS_POWERS) \
	  --command "make iip3: signoff sim $(CONFIG) iip3 and compress --corner tt --at gain_lo=$(GAIN_MODES) -j $(IIP3_JOBS) $(IIP3_FLAGS), iip3 at pin_dbm=$(IIP3_POWERS) with tones at 900 and 920 MHz, compress at pin_dbm=$(COMPRESS_POWERS) against -40 dBm at 900 MHz"

# every row's bench on the schematic core at every corner, for the schematic column beside
# the extracted figures of signoff run; written by this target, failures too
SCHEMATIC_BENCHES := ac noise psrr loops wake pdn func step compress
schematic-figures: seq layout
	@mkdir -p results build
	@echo "# make schematic-figures: signoff sim $(CONFIG) BENCH --schematic, every corner, $$(date -u +%Y-%m-%d)" > build/schematic_figures.txt
	@for bench in $(SCHEMATIC_BENCHES); do \
	  echo "## signoff sim $(CONFIG) $$bench --schematic" >> build/schematic_figures.txt; \
	  signoff sim $(CONFIG) $$bench --schematic > build/schematic_run.txt 2>&1; \
	  grep '^row ' build/schematic_run.txt >> build/schematic_figures.txt || { cat build/schematic_run.txt; exit 1; }; \
	done
	@mv build/schematic_figures.txt results/schematic_figures.txt
	@cat results/schematic_figures.txt

# s11 and noise figure with 0.2 pF of pad and esd at the pin, extracted core, every corner
pad-figures: seq layout
	@mkdir -p results build
	@echo "# make pad-figures: signoff sim $(CONFIG) BENCH --at cpad=0.2e-12, extracted core, every corner, $$(date -u +%Y-%m-%d)" > build/pad_figures.txt
	@for bench in ac noise; do \
	  echo "## signoff sim $(CONFIG) $$bench --at cpad=0.2e-12" >> build/pad_figures.txt; \
	  signoff sim $(CONFIG) $$bench --at cpad=0.2e-12 > build/pad_run.txt 2>&1; \
	  grep '^row ' build/pad_run.txt >> build/pad_figures.txt || { cat build/pad_run.txt; exit 1; }; \
	done
	@mv build/pad_figures.txt results/pad_figures.txt
	@cat results/pad_figures.txt

# the drawn core on Magic's resistive extraction beside the capacitance-only one that is signed
# off, with the supply drop inside it. Both configurations are copies of signoff/core.toml that
# list the bias as a schematic cell, because noise.sp and psrr.sp do not include it.
RC_FOLDER := build/rc
RC_BENCHES := ac noise psrr rails
RC_CORNERS := tt,ss_cold,ff_hot
RC_JOBS ?= 6
RC_RUNS := $(RC_FOLDER)/figures_c $(RC_FOLDER)/figures_rc
rc-figures: layout
	@mkdir -p $(RC_FOLDER) results
	@awk '/^\[/ { fault = ($$0 == "[[fault]]") } !fault' signoff/core.toml > $(RC_FOLDER)/figures_c.toml
	@for bench in $(RC_BENCHES); do \
	  grep -q "^deck = \"benches/$$bench.sp\"" $(RC_FOLDER)/figures_c.toml || \
	    printf '\n[[bench]]\nname = "%s"\ndeck = "benches/%s.sp"\n' $$bench $$bench >> $(RC_FOLDER)/figures_c.toml; \
	done
	@printf '\n[[cell]]\nname = "bias"\nschematic = "circuits/bias.spice"\nlayout = ""\nextracted = ""\n' >> $(RC_FOLDER)/figures_c.toml
	@sed -e '/^extracted *=/d' -e '/^\[library\]/a parasitics = "rc"' $(RC_FOLDER)/figures_c.toml > $(RC_FOLDER)/figures_rc.toml
	@for run in $(RC_RUNS); do \
	  signoff validate $$run.toml || exit 1; \
	done
	@# signoff's exit 1 also means a missed row, so rc_figures.py judges each run from its log
	@for run in $(RC_RUNS); do \
	  rm -f $$run.log $$run.status; \
	  echo "signoff sim $$run.toml $(RC_BENCHES) --corner $(RC_CORNERS) -j $(RC_JOBS) --out $$run"; \
	  signoff sim $$run.toml $(RC_BENCHES) --corner $(RC_CORNERS) -j $(RC_JOBS) --out $$run > $$run.log 2>&1; \
	  echo $$? > $$run.status; \
	done
	python3 benches/rc_figures.py $(RC_RUNS) results/rc_figures.txt --benches "$(RC_BENCHES)" --corners $(RC_CORNERS) \
	  --command "make rc-figures: signoff sim CONFIG $(RC_BENCHES) --corner $(RC_CORNERS) -j $(RC_JOBS) on $(RC_FOLDER)/figures_c.toml (capacitance only) and $(RC_FOLDER)/figures_rc.toml (parasitics = \"rc\")"

# datasheet curves from the run folders of the last signoff run, and the layout picture
RUN ?= build/signoff/cusp
plots: layout
	@python3 -c "import matplotlib" 2>/dev/null || { \
	  echo "make plots: matplotlib is missing, installing it with pip"; \
	  python3 -m pip install --quiet matplotlib || exit 1; }
	python3 doc/plots.py $(RUN)

test: seq layout
	python3 -m unittest discover -s tests -p 'test_*.py'
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# drawn core: magic script into build/layout, then the picture in doc/
PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/core.mag

build/layout/core.mag: layout/core.tcl layout/draw.tcl layout/extract.tcl layout/merge_fix.awk
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep -q '^core drawn' build/layout/magic.log || { tail -20 build/layout/magic.log; echo "error: layout/core.tcl did not finish" >&2; exit 1; }
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl > extract.log 2>&1
	@grep -q '^core extracted' build/layout/extract.log || { tail -20 build/layout/extract.log; echo "error: layout/extract.tcl did not finish" >&2; exit 1; }
	@# the kit's mismatch reads mult, so a merged instance must carry its count there too; ext2spice
	@# hands a node's leftover junction area to the first terminal it meets, which on a merged
	@# instance the count would multiply, so a junction larger than one finger's is spread over them
	awk -f layout/merge_fix.awk build/layout/core_merged.spice > build/layout/core_pex.spice
	$(PYTHON_EXE) layout/png.py build/layout/core.gds doc/core_layout.png

pex: layout
	signoff extract signoff/core.toml core

# contributors to the output noise, schematic device names, so never on the extraction
noise-shares: check-corner
	signoff sim $(CONFIG) noise_shares --corner $(corner) --schematic $(at)

# the model at one corner beside the schematic's gain, noise figure and supply rejection
model: check-corner
	signoff sim $(CONFIG) model --corner $(corner) $(at)
	signoff sim $(CONFIG) noise --corner $(corner) --schematic $(at)
	signoff sim $(CONFIG) psrr --corner $(corner) --schematic --samples 0 $(at)

# sequencer testbench on the RTL and the synthesised netlist
seq-sim:
	sh benches/seq.sh

# wake-up delays of the model, from the figures of the last recorded signoff run
wake-delay:
	python3 model/wake_delay.py

# stock OpenROAD flow on the sequencer into build/flow, then its figures
flow:
	sh flow/run.sh

clean:
	rm -rf build
