# Andelo sense channel
RANGE ?= hi
CORNER ?= tt
AMP ?=
CONFIG := signoff/andelo.toml
PYTHON ?= python3
export PDK := ihp-sg13g2

include mk/netlist.mk

.PHONY: all deps tb ac noise thd mc startup tbn-seeds crossings model model-params model-records layout pex datasheet tables steps cputime test check signoff clean

all: netlist

deps: build/.deps
build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# Benches at one corner, through the sign-off tool's corner set-up. Each run gets its own folder,
# because signoff sim empties the folder it writes, and build/signoff/andelo holds the last whole run.
SIM = signoff sim $(CONFIG)
OUT = --out build/signoff/$@_$(RANGE)_$(CORNER)

tb: deps netlist layout
	$(SIM) tb_$(RANGE) --corner $(CORNER) $(OUT)

# The chain's gain, then the filter's -3 dB corners (the extracted core's, in the bpf bench)
ac: deps netlist layout
	$(SIM) ac_$(RANGE) --corner $(CORNER) $(OUT)
	$(SIM) bpf --corner $(CORNER) --out build/signoff/bpf_$(CORNER)

noise: deps netlist layout
	$(SIM) noise --corner $(CORNER) --out build/signoff/noise_$(CORNER)

thd: deps netlist layout
	$(SIM) thd_$(RANGE) --corner $(CORNER) $(if $(AMP),--at peak=$(AMP)) $(OUT)

mc: deps netlist layout
	$(SIM) mc --samples 30 --out build/signoff/mc

startup: deps netlist layout
	$(SIM) startup --corner $(CORNER) --out build/signoff/startup_$(CORNER)

# The noisy detection run with eight seeds, outside CI: pulses and the expected false crossings of each
SEEDS ?= 1 2 3 4 5 6 7 8
tbn-seeds: deps netlist layout
	@status=0; for seed in $(SEEDS); do \
	  ANDELO_SEED=$$seed $(SIM) tbn --corner $(CORNER) --out build/signoff/tbn_seed$$seed > build/tbn_seed$$seed.log 2>&1 || status=1; \
	  echo "seed $$seed: $$(grep -m1 '^tbn ' build/tbn_seed$$seed.log)"; \
	done; exit $$status

# Each block bench once at the corner crossings, outside CI: schematic, two ngspice runs at a time
crossings: deps netlist
	$(PYTHON) tools/crossings.py

# The model at one corner, from the last model bench run there (build/model/CORNER.json);
# make model-params runs that bench first
BEATS ?= 5000
MODEL_AMP = $(if $(AMP),$(AMP),$(if $(filter lo,$(RANGE)),1.2m,300u))
model: deps
	$(PYTHON) -m andelo.model --range $(RANGE) --amp $(MODEL_AMP) --beats $(BEATS) --corner $(CORNER)

model-params: deps netlist layout
	$(SIM) model --corner $(CORNER) --out build/signoff/model_$(CORNER)

# Detection rate against amplitude and dynamic range at every corner in both ranges, from the model
CORNERS = tt ss_cold ss_hot ff_hot
model-records: deps
	@mkdir -p build/model && : > build/model/records.txt
	@status=0; for corner in $(CORNERS); do for range in hi lo; do \
	  amp=$$( [ $$range = hi ] && echo 300u || echo 1.2m ); \
	  { echo "== $$corner, range $$range"; \
	    $(PYTHON) -m andelo.model --range $$range --amp $$amp --beats $(BEATS) --corner $$corner; \
	  } >> build/model/records.txt 2>/dev/null || { echo "model: $$corner, range $$range failed" >&2; status=1; }; \
	done; done; cat build/model/records.txt; exit $$status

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
	@cat build/signoff/bpf_core/spec/table.md

# Picture for the docs (committed)
# the kit tools' Python, which has the klayout module
PYTHON_EXE ?= python3
doc/layout.png: build/gds/bpf_core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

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
