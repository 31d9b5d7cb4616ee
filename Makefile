# Andelo sense channel
RANGE ?= hi
CORNER ?= tt
AMP ?=
CONFIG := signoff/andelo.toml
PYTHON ?= python3
export PDK := ihp-sg13g2

include mk/netlist.mk

.PHONY: all deps tb ac noise thd mc startup tbn-seeds crossings model layout pex datasheet tables steps cputime test check signoff clean

all: netlist

deps: build/.deps
build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# Benches at one corner, through the sign-off tool's corner set-up
tb: deps netlist layout
	signoff sim $(CONFIG) tb_$(RANGE) --corner $(CORNER)

ac: deps netlist layout
	signoff sim $(CONFIG) ac_$(RANGE) --corner $(CORNER)

noise: deps netlist layout
	signoff sim $(CONFIG) noise --corner $(CORNER)

thd: deps netlist layout
	signoff sim $(CONFIG) thd_$(RANGE) --corner $(CORNER) $(if $(AMP),--at peak=$(AMP))

mc: deps netlist layout
	signoff sim $(CONFIG) mc --samples 30

startup: deps netlist layout
	signoff sim $(CONFIG) startup --corner $(CORNER)

# The noisy detection run with eight seeds, outside CI: pulses and the expected false crossings of each
SEEDS ?= 1 2 3 4 5 6 7 8
tbn-seeds: deps netlist layout
	@status=0; for seed in $(SEEDS); do \
	  ANDELO_SEED=$$seed signoff sim $(CONFIG) tbn --corner $(CORNER) > build/tbn_seed$$seed.log 2>&1 || status=1; \
	  echo "seed $$seed: $$(grep -m1 '^tbn ' build/tbn_seed$$seed.log)"; \
	done; exit $$status

# Each block bench once at the corner crossings, outside CI: schematic, two ngspice runs at a time
crossings: deps netlist
	$(PYTHON) tools/crossings.py

model:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2
	@exit 1

# The drawn filter core. Magic exits 0 on a script error, so the GDS is checked.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/gds/bpf_core.gds
build/gds/bpf_core.gds: layout/bpf_core.tcl
	rm -f $@
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bpf_core.tcl > build/layout.log 2>&1 || { cat build/layout.log; exit 1; }
	! grep -i 'error' build/layout.log
	test -s $@

pex: layout netlist
	signoff run signoff/bpf_core.toml

# Picture for the docs (committed)
doc/layout.png: build/gds/bpf_core.gds layout/picture.py
	$(PYTHON) layout/picture.py $< $@

# The datasheet's curves and tables and the README's results table, from one sign-off run:
# make datasheet RUN="words naming the run" [SIGNOFF_OUT=build/signoff/andelo]
SIGNOFF_OUT ?= build/signoff/andelo
datasheet: tables doc/layout.png
	$(PYTHON) tools/plots.py $(SIGNOFF_OUT)

tables: deps
	$(PYTHON) tools/tables.py $(SIGNOFF_OUT)/spec/values.csv --run "$(RUN)" --update

# The chain decks' step control includes (benches/steps*.spice), written from andelo/steps.py
steps: deps
	$(PYTHON) -m andelo.steps

# Each bench's simulation time, from the ngspice logs of the last sign-off runs
cputime:
	$(PYTHON) -m andelo.cputime build/signoff

# Unit tests of the project's own measurement code
test: deps
	$(PYTHON) -m pytest -q tests

# Everything CI runs: build, tests, then each sign-off configuration whole
check: netlist layout test
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
