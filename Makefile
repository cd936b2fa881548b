SHELL := /bin/bash
VENV := .venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk

.PHONY: all chain check test layout signoff table review yield plots clean

# RECEIVER AT TYPICAL
all: chain

chain: $(VENV)/ready layout
	signoff sim signoff/rxfe.toml chain --corner tt

# LAYOUT
# Each drawn cell is one klayout.db script; it writes the GDS named by the variable output.
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/*.py))
MERGED := $(patsubst layout/%.py,build/merged/%.spice,$(wildcard layout/*.py))
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: $(LAYOUTS) $(MERGED)

# The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder and
# deletes them once loaded, so KLayout processes that start together (the planted faults' rebuilds) can
# break each other. Each run gets a temporary folder of its own.
build/gds/%.gds: layout/%.py
	@mkdir -p $(@D)
	scratch=$$(mktemp -d) && TMPDIR=$$scratch klayout -zz -rd output=$@ -r $<; status=$$?; rm -rf $$scratch; exit $$status

# Magic writes one device a finger, which makes the receiver's transients about three times slower.
# The receiver simulates the same netlist with the parallel fingers joined.
build/extracted/%.spice: build/gds/%.gds circuits/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*

# The quad's own configuration extracts wire resistance for its on-resistance rows (finding D3); the
# receiver simulates the same GDS extracted with capacitance only.
build/extracted/mixer_quad.spice: build/gds/mixer_quad.gds circuits/mixer_quad.spice signoff/mixer_quad.toml
	signoff extract -D parasitics=c signoff/mixer_quad.toml mixer_quad

build/merged/%.spice: build/extracted/%.spice rxfe/merge.py
	python3 -m rxfe.merge $< $@

# TESTS AND SIGN-OFF
check: test layout signoff

test: $(VENV)/ready
	python3 -m pytest -q tests

# The configurations run side by side, so that the short ones fill the cores that the receiver's long
# transients leave idle; each report is printed whole once all have finished. A missing status fails.
# Each has a temporary folder of its own, for the PCell library's fixed file names (above).
# signoff gives a configuration as many run slots as the machine has cores, and starts the runs in the order
# of its rows. The receiver's 13 long transients (chain, trim and p1db at 300 ns a phase) would then start in
# two waves, the mismatch samples' after the corners'; with RECEIVER_SLOTS they all start in the first minutes
# and share the cores. Runs that wait on the store (rxfe/store.py) hold a slot and no core.
RECEIVER_SLOTS := 16
signoff: $(VENV)/ready layout
	@mkdir -p build/signoff; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); rm -f build/signoff/$$name.status; \
		case $$name in rxfe) slots=$(RECEIVER_SLOTS);; *) slots=$$(nproc);; esac; \
		{ scratch=$$(mktemp -d); TMPDIR=$$scratch signoff run -j $$slots $$config > build/signoff/$$name.out 2>&1; \
		  echo $$? > build/signoff/$$name.status; rm -rf $$scratch; } & \
	done; wait; \
	status=0; for config in $(CONFIGS); do name=$$(basename $$config .toml); cat build/signoff/$$name.out; \
		[ "$$(cat build/signoff/$$name.status 2>/dev/null)" = 0 ] || { echo "signoff run $$config failed"; status=1; }; \
	done; \
	echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

# TRIM TABLE FROM THE LNA BENCH AT EVERY CORNER AND CROSSING
# The bench's own rows may be missed here; make_table.py fails if a run left no log.
table: $(VENV)/ready layout
	-signoff sim signoff/rxfe.toml lna --out build/signoff/table-corners
	-signoff sim signoff/crossings.toml lna --out build/signoff/table-crossings
	python3 trim/make_table.py build/signoff/table-corners/spec/lna/*/run.log \
		build/signoff/table-crossings/spec/lna/*/run.log > trim/table.csv.new
	mv trim/table.csv.new trim/table.csv

# ONE-OFF RECORDS
# M1's and the cascode's saturation margins at code 15, and Re(Zin) with M2 active and with its gate grounded.
# The switch currents of the commutating receiver at tt, against the model's held-switch factors.
review: $(VENV)/ready layout
	-signoff sim signoff/rxfe.toml lna_feedback --corner ss_hot,ss_cold,tt --schematic
	-signoff sim signoff/rxfe.toml commutation --corner tt

# TRIM YIELD THROUGH THE MODEL
# Thirty fixed-seed samples at tt, block simulations only; the rows may be missed here, and the result is
# recorded with its misses by make plots.
yield: $(VENV)/ready layout
	-signoff sim signoff/rxfe.toml model --corner tt --samples 30 --out build/signoff/yield

# DATASHEET PLOTS
# RUN names the sign-off run in build/signoff/rxfe that the plots come from, for their captions.
plots: $(VENV)/ready layout
	@test -n "$(RUN)" || { echo "make plots needs RUN=\"the run's name\""; exit 1; }
	python3 doc/plots.py build/signoff/rxfe --run "$(RUN)" --yield build/signoff/yield --out doc/plots

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

clean:
	rm -rf build spec $(VENV)
