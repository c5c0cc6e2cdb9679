PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/ataslewbuffer.toml
BENCHES := iq iq_schematic slew slew_probe probe gain_error offset noise loop_gain startup function psrr bias_step
CORNER ?= tt

.PHONY: all deps model-table budget crossings bench plots test twin layout layout-png views signoff datasheet-table pending clean

all: test bench

# Python packages of the extractors, their tests and the plots
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy matplotlib

budget: deps twin layout
	$(PYTHON) budget/budget.py

# the buffer's schematic under a second name, so that a testbench can probe its devices
# while the drawn cell runs extracted
TWIN := build/cells/ataslewbuffer_schematic.spice
twin: $(TWIN)
$(TWIN): cells/ataslewbuffer.spice
	mkdir -p $(dir $@)
	sed -e '1s/.*/* ataslewbuffer_schematic, written by make twin from cells\/ataslewbuffer.spice/' \
		-e 's/^\(\.subckt\|\.ends\) ataslewbuffer\b/\1 ataslewbuffer_schematic/' $< > $@

# once, outside CI: every row at the crossings, judged by signoff; its table goes into doc/crossings.rst
CROSSINGS := build/signoff/ataslewbuffer_crossings/spec/table.md
crossings: twin layout
	-signoff run crossings/ataslewbuffer_crossings.toml --only spec
	test -s $(CROSSINGS)
	sed -n '1,/^The last run wrote this table::/p' doc/crossings.rst > build/crossings.rst
	printf '\n' >> build/crossings.rst
	sed 's/^/    /' $(CROSSINGS) >> build/crossings.rst
	mv build/crossings.rst doc/crossings.rst

# every testbench at one corner, each in its own folder, then one results table
bench: deps twin layout
	@mkdir -p build/bench
	@for name in $(BENCHES); do \
		signoff sim $(CONFIG) $$name --corner $(CORNER) --out build/bench/$$name > build/bench/$$name.log 2>&1 \
			|| { echo "bench $$name failed, see build/bench/$$name.log"; exit 1; }; \
		tail -n 3 build/bench/$$name.log | head -n 2; \
	done
	@$(PYTHON) benches/results_table.py build/bench $(BENCHES) > build/bench/results.md
	@echo "results table: build/bench/results.md"

# datasheet plots in doc/plots, from the benches on the extracted layout; runs in build/plots
plots: deps twin layout
	$(PYTHON) doc/plots.py

test: deps
	$(PYTHON) -m pytest -q tests

# the drawn buffer and its LEF abstract, with Magic's output in build/layout/magic.log
layout:
	@mkdir -p build/layout
	@rm -f build/layout/ataslewbuffer.gds build/layout/ataslewbuffer.lef
	@$(MAGIC) layout/ataslewbuffer.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/ataslewbuffer.gds -a -s build/layout/ataslewbuffer.lef || { tail -n 20 build/layout/magic.log; exit 1; }
	@grep -E "um2|^warning" build/layout/magic.log

# the symbol, the Verilog stub and the LEF abstract against the subcircuit's ports
views: deps layout
	$(PYTHON) -m pytest -q tests/test_views.py

layout-png: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/ataslewbuffer.gds doc/layout.png

# the model's parameter sets at the five corners and its validity table in doc/datasheet.md, from the last whole signoff run
model-table:
	$(PYTHON) doc/model_table.py

signoff: twin layout
	signoff run $(CONFIG)

# the tables of doc/datasheet.md, from the record that the last sign-off run left in build/
datasheet-table:
	$(PYTHON) doc/datasheet_table.py --config $(CONFIG) --record build/signoff/ataslewbuffer --doc doc/datasheet.md

pending:
	@cat signoff/pending

clean:
	rm -rf build
