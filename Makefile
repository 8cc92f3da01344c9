# wicfilt build: netlists from the xschem leaf cells, the calibration logic for d_cosim, and the
# project's tests. `make` builds; `make run` runs the whole power-up bench at tt; `make test` is CI.

SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
XRC     := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLIST := $(CELLS:%=build/netlist/%.spice)
PYTHON  ?= python3

.PHONY: all netlist rtl layout extracted layout-png run test pytest rtltest modeltest times readme datasheet clean
all: netlist rtl

netlist: $(NETLIST)

# xschem writes the cell as the top subcircuit; a HOME with no .xschem folder makes some runs exit
# with no netlist, so one is made in the build folder. A cell with parameters gets the defaults of
# its symbol's template appended to its .subckt line, as xschem writes them for a child cell.
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) tools/netlist.sh
	@mkdir -p build/netlist build/xhome/.xschem
	@bash tools/netlist.sh $* $(XRC)

# The calibration logic, compiled for d_cosim (Icarus: simulation="ivlng" loads the .vvp), and its
# logic bench.
RTL := rtl/wicfilt_cal.sv rtl/wicfilt_cal_cosim.sv
rtl: build/rtl/wicfilt_cal.vvp build/rtl/logic_tb.vvp
build/rtl/wicfilt_cal.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

# The drawn cells (sampbank, ota_fc), from the kit's device generators in Magic. No GDS is committed.
MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN  := sampbank ota_fc
layout: $(DRAWN:%=build/layout/%.gds)
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	$(MAGIC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/layout/$*.log; echo "layout: Magic wrote no $@" >&2; exit 1; }

# The OTA's extraction with each transistor's fingers merged into one device, as the schematic
# draws it: Magic's netlist, with a device for every finger and dummy, made the whole-filter
# transients about 1.7 times as costly.
extracted: build/extracted/ota_fc_merged.spice
build/extracted/ota_fc_merged.spice: build/layout/ota_fc.gds build/netlist/ota_fc.spice tools/merge_fingers.py
	signoff extract signoff/ota_fc.toml ota_fc
	$(PYTHON) tools/merge_fingers.py build/extracted/ota_fc.spice $@

# Pictures of the drawn cells for the docs (committed).
layout-png: $(DRAWN:%=build/layout/%.gds)
	for cell in $(DRAWN); do klayout -zz -r tools/layout_png.py -rd gds=build/layout/$$cell.gds -rd png=doc/$$cell-layout.png || exit 1; done

# The whole power-up bench at the typical corner, with its figures.
run: all layout extracted
	signoff sim signoff/wicfilt.toml run --corner tt_027C_1v80

# The project's own tests, then the sign-off run; the open items are printed last.
test: all layout extracted pytest rtltest modeltest
	signoff run signoff/sampbank.toml
	signoff run signoff/ota_fc.toml
	signoff run signoff/wicfilt.toml
	@echo "---- signoff/pending (open items) ----"
	@cat signoff/pending

# Wall time of each bench of the last sign-off run (design review R8), for doc/ci-times.md, with
# the CPU seconds that .ci/run's sampler (tools/cpu_sampler.tcl) saw where it ran.
times:
	$(PYTHON) tools/bench_times.py build/signoff/wicfilt $(if $(wildcard build/cpu.tsv),--cpu build/cpu.tsv)

# The README's results table from the last sign-off run.
readme:
	tclsh tools/readme.tcl build/signoff/wicfilt README.md

# Records outside CI (benches/records.toml), tables in doc/crossings.md, doc/powerup.md, doc/replay.md,
# doc/mismatch.md and doc/search.md.
# crossings runs the block benches at every crossing (minutes); the whole-filter targets take hours.
.PHONY: crossings crossings-filter crossings-mc mc powerup replay calgain
RECORDS      := tclsh tools/records.tcl
RECORDS_DEPS := all layout extracted

crossings: $(RECORDS_DEPS)
	$(RECORDS) crossings

# one crossing of the whole filter, e.g. make crossings-filter CROSS=ss_085C_1v70
crossings-filter: $(RECORDS_DEPS)
	@test -n "$(CROSS)" || { echo "crossings-filter: set CROSS to a crossing of benches/records.toml" >&2; exit 2; }
	$(RECORDS) filter $(CROSS)

crossings-mc: $(RECORDS_DEPS)
	$(RECORDS) calmc

# the mismatch record of the datasheet: cal at tt over 16 samples, then the hold deck over the same
# samples for the offset before trim (doc/mismatch.md)
mc: $(RECORDS_DEPS)
	$(RECORDS) mc

powerup: $(RECORDS_DEPS)
	$(RECORDS) powerup

# the search's integration gain and edge decision at the sign-off corners (doc/search.md)
calgain: $(RECORDS_DEPS)
	$(RECORDS) calgain

# the trim replay of the two parts farthest from mid-scale, every corner (doc/replay.md); one point
# alone is tclsh tools/records.tcl replay CORNER PART
replay: $(RECORDS_DEPS)
	$(RECORDS) replay

pytest:
	$(PYTHON) -m pytest -q tests/py

rtltest: build/rtl/sar_search_tb.vvp
	vvp -n $< | tee build/rtl/sar_search_tb.log
	@grep -q '^[0-9]* passed, 0 failed' build/rtl/sar_search_tb.log

build/rtl/sar_search_tb.vvp: rtl/wicfilt_cal.sv tests/rtl/sar_search_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# The logic bench (signoff's bench logic, benches/logic/logic.sh): the logic around the model.
build/rtl/logic_tb.vvp: rtl/wicfilt_cal.sv model/wicfilt_model.sv benches/logic/logic_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# The real-number model's known answers; garbled, unknown and missing parameter files must
# each stop it.
modeltest: build/model/model_test.vvp
	vvp -n $< | tee build/model/model_test.log
	@grep -q '^[0-9]* passed, 0 failed' build/model/model_test.log
	@for par in model_garbled model_garbled_start model_unknown model_missing; do \
	  if vvp -n $< +params=tests/cases/$$par.par > build/model/$$par.log 2>&1 || ! grep -q FATAL build/model/$$par.log; then \
	    echo "modeltest: tests/cases/$$par.par did not stop the model" >&2; exit 1; fi; \
	done; echo "modeltest: garbled, unknown and missing parameter files stop the model"

build/model/model_test.vvp: rtl/wicfilt_cal.sv model/wicfilt_model.sv tests/model/model_test.sv
	@mkdir -p build/model
	iverilog -g2012 -o $@ $^

clean:
	rm -rf build

# The datasheet's generated tables and plots (doc/datasheet.md, doc/datasheet-*.png), from the last
# sign-off run (make test) and the mismatch record (make mc). Needs matplotlib (requirements-doc.txt).
# DATASHEET_ARGS=--keep-offset leaves the offset table and plot of the last make mc as they are.
DATASHEET_RUN ?= the last sign-off run
datasheet:
	$(PYTHON) tools/datasheet.py --signoff build/signoff/wicfilt --values build/signoff/wicfilt/spec/values.csv \
	  --bank-values build/signoff/sampbank/spec/values.csv --ota-values build/signoff/ota_fc/spec/values.csv \
	  --mc build/records/mc --hold build/records/mc_hold --hold-nominal build/records/mc_hold_nominal \
	  --run "$(DATASHEET_RUN)" --out doc $(DATASHEET_ARGS)
