# onaquad: gm/ID tables, block sizing, the whole downconverter at tt, tests and sign-off
PYTHON ?= python3
CONFIG = signoff/onaquad.toml
SIZING = scripts/size_lo_buffer.py scripts/size_channel.py scripts/size_bias.py scripts/size_phase_trim.py scripts/size_lrcr.py

.PHONY: all tables sizes downconvert layout model core-bench-table crossings mismatch-groups test pytest signoff clean \
	search-bench search-reset search-flow search-transistors macro production-mismatch datasheet network-drift

all: sizes downconvert

tables: build/gmid/nfet_L0.15.csv

build/gmid/nfet_L0.15.csv: scripts/gmid_tables.py
	$(PYTHON) scripts/gmid_tables.py

sizes: tables
	@for script in $(SIZING); do echo "== $$script"; PYTHONPATH=scripts $(PYTHON) $$script || exit 1; done

# the whole downconverter at tt, codes zero, no mismatch samples; it simulates the extracted core and
# loads the model, so both are built first
downconvert: layout model
	signoff sim $(CONFIG) downconvert --corner tt --samples 0
	@cat build/signoff/onaquad.sim.downconvert/spec/table.md

# the drawn core and its picture
layout: build/gds/core.gds

build/gds/core.gds: layout/core.py
	mkdir -p build/gds
	$(PYTHON) layout/core.py $@

doc/core_layout.png: build/gds/core.gds layout/plot_core.py
	$(PYTHON) layout/plot_core.py build/gds/core.gds $@

# the Verilog-A model, which every ngspice run of the models configuration loads
model: build/model/onaquad.osdi

build/model/onaquad.osdi: model/onaquad.va
	mkdir -p build/model
	openvaf $< -o $@

# biases and IF load of the core's own bench, from the blocks around the core at each corner
core-bench-table: layout
	$(PYTHON) scripts/core_bench_table.py

# each block's shortest bench at the crossings and a trimmed part on each process, outside CI
crossings: layout model
	$(PYTHON) scripts/crossings.py

# the network's drift from 1.8 V and 27 C to -40 and 85 C at 1.62 and 1.98 V on each process, then the
# gate swings at phase codes -31 and +31, outside CI
network-drift: layout model
	$(PYTHON) scripts/network_drift.py --out build/network_drift
	$(PYTHON) scripts/network_drift.py --codes --out build/network_drift

# untrimmed spread with one device group varying at a time, outside CI
mismatch-groups:
	$(PYTHON) scripts/mismatch_groups.py

# trim search logic: self-checking bench around the model, reset test, stock OpenROAD flow
SEARCH_BUILD ?= build/search
SEARCH_RTL = rtl/search.sv

search-bench:
	mkdir -p $(SEARCH_BUILD)
	iverilog -g2012 -o $(SEARCH_BUILD)/search_tb $(SEARCH_RTL) rtl/tb/search_model.sv rtl/tb/search_tb.sv
	vvp -n $(SEARCH_BUILD)/search_tb

search-reset:
	mkdir -p $(SEARCH_BUILD)
	iverilog -g2012 -o $(SEARCH_BUILD)/search_reset_tb $(SEARCH_RTL) rtl/tb/search_reset_tb.sv
	vvp -n $(SEARCH_BUILD)/search_reset_tb

search-flow:
	bash flow/search_flow.sh

# the macro as delivered: analog top and trim search joined, elaborated by Icarus and Yosys
macro:
	mkdir -p $(SEARCH_BUILD)
	iverilog -g2012 -o $(SEARCH_BUILD)/onaquad_macro $(SEARCH_RTL) rtl/onaquad_analog.sv rtl/onaquad_macro.sv
	yosys -q -p "read_slang $(SEARCH_RTL) rtl/onaquad_analog.sv rtl/onaquad_macro.sv --top onaquad_macro; hierarchy -check -top onaquad_macro"

# one whole search on transistors with the core extracted, on mismatch seed 1 at tt and seed 6 at ss_hot, each
# decision's IF pins replayed from whole-circuit captures into the detector, beside the production procedure's
# codes on the same part, outside CI; both corners run at once, and a failed run still leaves its log
search-transistors: layout model
	mkdir -p build/search_transistors
	SEARCH_SEED=1 signoff sim benches/field.toml search_transistors --corner tt --samples 0 -j 4 \
		--out build/search_transistors/tt > build/search_transistors/tt.log 2>&1 & tt=$$!; \
	SEARCH_SEED=6 signoff sim benches/field.toml search_transistors --corner ss_hot --samples 0 -j 4 \
		--out build/search_transistors/ss_hot > build/search_transistors/ss_hot.log 2>&1 & hot=$$!; \
	wait $$tt; first=$$?; wait $$hot; second=$$?; \
	cat build/search_transistors/tt.log build/search_transistors/ss_hot.log; \
	test $$first -eq 0 -a $$second -eq 0

# production codes and image rejection at the three frequencies on 8 mismatch seeds at the hot corners,
# outside CI, drawn and tabled for the datasheet; a seed whose bench fails (a part the procedure refuses)
# stands in the table as failed, so the runs' own verdicts do not stop the target
production-mismatch: layout model
	-PRODUCTION_WORKERS=1 signoff sim $(CONFIG) production --corner ss_hot --samples 8 -j 4 --out build/production_mismatch/ss_hot
	-PRODUCTION_WORKERS=1 signoff sim $(CONFIG) production --corner ff_hot --samples 8 -j 4 --out build/production_mismatch/ff_hot
	$(PYTHON) scripts/mismatch_spread.py

# the datasheet's curves and table, from the last signoff run of both configurations
RUN_NAME ?= last signoff run
datasheet:
	$(PYTHON) scripts/datasheet_plots.py
	$(PYTHON) scripts/datasheet_table.py --run-name "$(RUN_NAME)"

pytest:
	$(PYTHON) -m pytest -q tests

# the models configuration simulates the extracted core and loads the model, so both come first
# the core's own configuration runs beside the whole macro's, and its output follows
signoff: layout model
	mkdir -p build
	signoff run signoff/core.toml > build/core_signoff.log 2>&1 & core=$$!; \
	signoff run $(CONFIG); whole=$$?; \
	wait $$core; own=$$?; cat build/core_signoff.log; \
	test $$whole -eq 0 -a $$own -eq 0

test: pytest macro signoff

clean:
	rm -rf build
