# titlna: LNA blocks, drawn core and benches, judged by signoff

VENV ?= build/venv
PYTHON ?= $(VENV)/bin/python3
CORNERS = tt slow_cold slow_hot fast_hot fast_cold
LEAVES = core fbnet inbias bias
CONFIGS = $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(CONFIGS))

export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup test unit signoff layout $(addprefix gds-,$(LEAVES)) layout-png echo plots models model-fault datasheet op-table crossings margins gmid results dynamic-range clean

setup: $(VENV)/bin/activate

$(VENV)/bin/activate: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

test: setup unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# every configuration at once, so the small ones run beside titlna's rows; each one's log, its wall time at its
# end, is printed in turn once all are done, then the total, so every CI log shows where the time goes.
# signoff shares its -j among the faults, which run together, so 2.5 times the cores lets the start-up fault's
# five runs go at once; the rows' runs are single-threaded ngspice either way.
JOBS ?= $(shell echo $$(( $$(nproc) * 5 / 2 )))
signoff: layout
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@mkdir -p build/ci; start=$$(date +%s); pids=""; \
	for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		( begin=$$(date +%s); signoff run $$config -j $(JOBS) > build/ci/$$name.log 2>&1; status=$$?; \
		  echo "== $$config took $$(( $$(date +%s) - begin )) s" >> build/ci/$$name.log; exit $$status ) & \
		pids="$$pids $$!"; \
	done; \
	failed=0; for pid in $$pids; do wait $$pid || failed=1; done; \
	for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; cat build/ci/$$(basename $$config .toml).log; \
	done; \
	echo "== signoff of every configuration took $$(( $$(date +%s) - start )) s"; \
	exit $$failed

# drawn leaves into build/gds/CELL.gds with IHP's PCells, then the macro lna with its LEF in build/lef
PDK_ROOT ?= /opt/pdk
# the kit's PCell library writes preprocessed modules into TMPDIR under fixed names, so every build gets its own
KLAYOUT_PCELLS = mkdir -p build/tmp && TMPDIR=$(abspath build/tmp) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# the macro reads the leaves' GDS, so it comes last
layout: $(addprefix gds-,$(LEAVES))
	$(KLAYOUT_PCELLS) klayout -zz -r layout/lna.py

# one leaf alone, for a fault that touches only that leaf
$(addprefix gds-,$(LEAVES)): gds-%:
	$(KLAYOUT_PCELLS) klayout -zz -r layout/$*.py

layout-png: layout
	$(KLAYOUT_PCELLS) klayout -zz -r doc/layout_png.py

# main job: the echo at tt, with its plot
echo: setup layout
	signoff sim signoff/titlna.toml echo --corner tt
	$(PYTHON) doc/plots.py echo

plots: setup layout
	signoff sim signoff/titlna.toml echo --corner tt
	signoff sim signoff/titlna.toml ac --corner tt
	$(PYTHON) doc/plots.py echo ac

# the model fitted at each corner, with its block runs, into build/models/CORNER
models: setup layout
	@rm -rf build/models; mkdir -p build/models
	@for corner in $(CORNERS); do \
		signoff sim signoff/titlna.toml model --corner $$corner > build/models/$$corner.txt || exit 1; \
		cp -rp build/signoff/titlna.sim.model/spec/model/$$corner build/models/$$corner || exit 1; \
	done

# echo records: the echo bench and the time-domain model at each corner, the 1 ms train at tt on transistors
.PHONY: echo-records
echo-records: models
	$(PYTHON) records/echo_records.py

# recorded tables, outside CI
op-table:
	@rm -f build/op_table.txt
	@for corner in $(CORNERS); do \
		signoff sim signoff/titlna.toml op --corner $$corner --schematic | head -1 >> build/op_table.txt || exit 1; \
	done
	$(PYTHON) doc/op_table.py build/op_table.txt > doc/op_table.rst

# crossings and mismatch records, outside CI; a run that misses a row still writes its figures
crossings: setup
	-signoff run crossings/crossings.toml

margins: crossings
	-signoff run crossings/mismatch.toml
	@rm -rf build/margins; mkdir -p build/margins
	@for corner in $(CORNERS); do \
		for bench in ac cmstep stab; do \
			signoff sim signoff/titlna.toml $$bench --corner $$corner --schematic | head -1 >> build/margins/$${bench}_schematic.txt; \
			signoff sim signoff/titlna.toml $$bench --corner $$corner | head -1 >> build/margins/$${bench}_extracted.txt; \
		done; \
	done
	signoff sim signoff/titlna.toml thd --corner fast_hot > build/margins/thd_fast_hot.txt
	$(PYTHON) doc/margins.py build/margins > doc/margins.rst

# the model bench at tt on a copy of the committed tree with the planted Cin fault
model-fault: models
	@rm -rf build/fault_copy build/records/model_fault_tt.txt; mkdir -p build/fault_copy/build/gds build/records
	git archive HEAD | tar -x -C build/fault_copy
	cp -r $(VENV) build/fault_copy/build/
	cd build/fault_copy && patch -p1 < tests/faults/cf_trim_size.patch && $(MAKE) -s layout
	cd build/fault_copy && signoff sim signoff/titlna.toml model --corner tt > ../records/model_fault_tt.txt
	$(PYTHON) records/model_fault.py

# datasheet and its plots from the last signoff run and the long records
datasheet: setup
	signoff sim signoff/titlna.toml supply_modes --corner tt > /dev/null
	signoff sim signoff/titlna.toml delay > /dev/null
	$(PYTHON) doc/datasheet_plots.py
	$(PYTHON) doc/datasheet.py

# THD and SNR against output amplitude at each corner, extracted and model; the thd sweep takes half an hour
dynamic-range: models
	$(PYTHON) records/dynamic_range.py --simulate

# README results table from the last signoff run
results:
	$(PYTHON) doc/results.py

gmid:
	$(PYTHON) sizing/gmid.py --out build/gmid > doc/gmid_tables.txt

clean:
	rm -rf build
