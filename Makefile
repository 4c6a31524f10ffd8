PYTHON ?= python3
CORNER ?= tt
BLOCKS = vco vcobuf cmldiv2 cml2cmos tspc_div2 divider pfd pump bias filter

.PHONY: all deps loop settling tuning noise test signoff lock layout extract $(addprefix bench-,$(BLOCKS)) benches crossings clean lint logic trim-table pump-budget

all: test loop

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# the whole loop's two benches, one after the other
loop: deps extract
	$(PYTHON) benches/loop.py --corner $(CORNER) --plot doc/plots/lock_$(CORNER).png
	$(PYTHON) benches/settling.py --corner $(CORNER) --plot doc/plots/settling_$(CORNER).png

settling: deps extract
	$(PYTHON) benches/settling.py --corner $(CORNER) --plot doc/plots/settling_$(CORNER).png

tuning: deps extract
	$(PYTHON) benches/vco.py --corner tt --plot doc/plots/tuning_tt.png

noise: deps extract
	$(PYTHON) benches/pn.py --corner tt --plot doc/plots/phase_noise_tt.png

test: deps
	$(PYTHON) -m pytest -q tests

$(addprefix bench-,$(BLOCKS)): bench-%: extract
	$(PYTHON) benches/$*.py --corner $(CORNER)

benches: $(addprefix bench-,$(BLOCKS))

# the pump trim of each corner's gain test, which the pump bench reads; rerun after any
# change to the oscillator, the filter or the pump's force cells
trim-table: deps extract
	$(PYTHON) benches/trim_table.py

# the pump bench's mismatch samples at one corner, and the static phase error's budget
SAMPLES ?= 20
pump-budget: deps
	$(PYTHON) benches/pump_budget.py --corner $(CORNER) --samples $(SAMPLES)

crossings:
	for corner in fast_hot_low slow_hot_high fast_passives_slow slow_passives_fast; do \
		$(MAKE) --no-print-directory benches CORNER=$$corner || exit 1; \
	done

signoff: extract
	signoff run signoff/tacsyn.toml

# the drawn buffer and divider: build/gds/{tacsyn_vcobuf,tacsyn_cmldiv2}.gds, and doc/plots/layout.png from the same script
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))

layout:
	$(LAYOUT_PYTHON) layout/tacsyn_layout.py

# Magic's netlists in build/extracted, with their fingers merged in build/merged
extract: layout
	signoff extract signoff/cmldiv2.toml tacsyn_vcobuf tacsyn_cmldiv2
	for cell in tacsyn_vcobuf tacsyn_cmldiv2; do \
		$(PYTHON) -m tacsyn.extraction build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

RTL = $(wildcard rtl/*.sv)

# every yosys warning must match a line of rtl/yosys.waivers
lint:
	verilator --lint-only -Wall --top-module tacsyn_logic rtl/lint.vlt $(RTL)
	mkdir -p build/lint
	yosys -q -l build/lint/yosys.log -s rtl/lint.ys
	grep -v '^#' rtl/yosys.waivers > build/lint/waivers
	! grep -i warning build/lint/yosys.log | grep -v -F -x -f build/lint/waivers

logic: deps
	$(PYTHON) benches/logic.py

lock:
	signoff lock

clean:
	rm -rf build
