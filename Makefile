# konari-wake
CORNER ?= tt
TEMP ?= 27
VDD ?= 1.2
PYTHON ?= python3
CONFIG := signoff/konari_wake.toml
CORE_CONFIG := signoff/kw_core.toml
PYTHON_EXE ?= python3
# make sim runs the extracted kw_core; CORE=schematic runs its schematic
CORE ?= extracted
JOBS ?= 8
CROSSINGS := signoff/crossings.toml
CROSSING_CORNERS := $(shell sed -n '/^\[\[corner\]\]/{n;s/^name = "\(.*\)"/\1/p}' $(CROSSINGS) | paste -sd, -)
MISMATCH := signoff/rx_mismatch.toml

.PHONY: test build model pytest logic flow layout extract picture signoff pending sim cal crossings crossings-core mc clean

test:
	@start=$$(date +%s); \
	status=0; \
	$(MAKE) --no-print-directory build || status=1; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	echo "wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$status

build: logic model extract

# the DCO model for ngspice (OpenVAF) and kw_cal for d_cosim (Verilator through ngspice's vlnggen)
model: build/model/kw_dco.osdi build/model/kw_cal.so

build/model/kw_dco.osdi: model/kw_dco.va
	mkdir -p build/model
	openvaf model/kw_dco.va -o $@

# vlnggen names the library after a .v argument, and reads a stray inputs.h in its folder
build/model/kw_cal.so: rtl/kw_cal.sv
	rm -rf build/model/kw_cal.so build/model/kw_cal_obj_dir build/model/inputs.h
	mkdir -p build/model
	ln -sf ../../rtl/kw_cal.sv build/model/kw_cal.v
	cd build/model && ngspice vlnggen kw_cal.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat build/model/vlnggen.log; echo "vlnggen wrote no $@"; exit 1; }

# kw_core drawn in Magic from layout/kw_core.tcl and the block scripts: build/layout/kw_core.gds
layout:
	bash layout/build.sh

# kw_core's extracted netlist (Magic's, build/extracted/kw_core.spice) and the same circuit
# reduced for simulation (build/extracted/kw_core_sim.spice), which both configurations simulate.
# A MOS with drain, gate and source on one net other than vdd or vss (a dummy left floating,
# which LVS drops) stops it.
extract: layout
	signoff extract layout/extract.toml kw_core
	$(PYTHON) layout/floating_mos.py build/extracted/kw_core.spice
	$(PYTHON) layout/reduce.py build/extracted/kw_core.spice build/extracted/kw_core_sim.spice

# doc/kw_core_layout.png from the GDS (KLayout's Python module)
picture: layout
	$(PYTHON_EXE) layout/plot.py build/layout/kw_core.gds doc/kw_core_layout.png

logic:
	bash tb/run.sh tb
	bash tb/run.sh reset

# kw_cal through the ORFS flow in build/flow (two cores, about 4 minutes)
flow:
	bash flow/run.sh

pytest:
	$(PYTHON) -m pytest -q tests

# both configurations: the drawn core alone (DRC, LVS, extraction, if_flat), then the receiver
signoff:
	@status=0; \
	signoff run $(CORE_CONFIG) || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

pending:
	@echo "signoff/pending (figures not met and parts not built yet):"
	@cat signoff/pending

# Calibration at one corner outside signoff: the DCO's transistor run, the model fitted to it and
# kw_cal through d_cosim on the model. Prints the word, its frequency and each window's count.
CAL_LOG := build/cal/cal_$(CORNER)_$(TEMP)C_$(VDD)V.log

cal: model
	@mkdir -p build/cal
	@$(PYTHON) benches/cal.py --corner $(CORNER) --temp $(TEMP) --vdd $(VDD) > $(CAL_LOG); \
	status=$$?; cat $(CAL_LOG); exit $$status

# The whole receiver at the word that calibration gives at its corner (make cal first, here)
sim: cal
ifneq ($(CORE),schematic)
	$(MAKE) --no-print-directory extract
endif
	@word=$$(sed -n 's/^word = \([0-9][0-9]*\)$$/\1/p' $(CAL_LOG)); \
	if [ -z "$$word" ]; then echo "make sim: no calibrated word in $(CAL_LOG)"; exit 1; fi; \
	core=$(if $(filter schematic,$(CORE)),schematic,build/extracted/kw_core_sim.spice); \
	$(PYTHON) benches/rx.py --corner $(CORNER) --temp $(TEMP) --vdd $(VDD) --core $$core \
		--word $$word --word-from "kw_cal through d_cosim on the DCO model fitted at $(CORNER), \
	$(TEMP) C, $(VDD) V by make cal ($(CAL_LOG))"

# Outside CI, on the extracted core (make extract first). A run that ends SIGNOFF FAIL still
# writes its page, then make stops with an error.
crossings: extract
	@commit=$$(git describe --always --dirty); \
	signoff run $(CROSSINGS) -j $(JOBS) --out build/signoff/crossings; status=$$?; \
	if [ $$status -gt 1 ]; then exit $$status; fi; \
	$(PYTHON) -m meas.crossings $(CROSSINGS) build/signoff/crossings/spec/values.csv \
		--out doc/crossings.md --report build/signoff/crossings/report.json \
		--commit $$commit --run "signoff run $(CROSSINGS) -j $(JOBS)" || exit 1; \
	echo "doc/crossings.md written from build/signoff/crossings/spec/values.csv"; \
	exit $$status

# Outside CI: only the benches that hold kw_core (if_ac, rx, det_offset) at every crossing, on the
# extracted core; doc/crossings.md holds their rows (the DCO's and the bias's are make crossings')
crossings-core: extract
	@commit=$$(git describe --always --dirty); \
	signoff sim $(CROSSINGS) if_ac rx det_offset --corner $(CROSSING_CORNERS) -j $(JOBS) \
		--out build/signoff/crossings_core; status=$$?; \
	$(PYTHON) -m meas.crossings $(CROSSINGS) build/signoff/crossings_core/spec/values.csv \
		--out doc/crossings.md --rows if_flat,rx,det_offset --commit $$commit \
		--run "signoff sim $(CROSSINGS) if_ac rx det_offset --corner (all 16) -j $(JOBS)" || exit 1; \
	echo "doc/crossings.md written from build/signoff/crossings_core/spec/values.csv"; \
	exit $$status

mc:
	@commit=$$(git describe --always --dirty); \
	signoff run $(MISMATCH) -j $(JOBS) --out build/signoff/rx_mismatch; status=$$?; \
	if [ $$status -gt 1 ]; then exit $$status; fi; \
	$(PYTHON) -m meas.crossings $(MISMATCH) build/signoff/rx_mismatch/spec/values.csv \
		--out doc/rx-mismatch.md --by row --title "Receiver under mismatch" \
		--report build/signoff/rx_mismatch/report.json \
		--commit $$commit --run "signoff run $(MISMATCH) -j $(JOBS)" || exit 1; \
	echo "doc/rx-mismatch.md written from build/signoff/rx_mismatch/spec/values.csv"; \
	exit $$status

clean:
	rm -rf build
