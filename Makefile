# jujgen: `make` builds every cell and then runs signoff once.
# `make all` only builds; `make signoff` runs `signoff run` once.
PYTHON3 ?= python3
PY = $(shell test -x .venv/bin/python && echo .venv/bin/python || echo python3)
CELLS := ptap_ring nwell_ring mos_nfet mos_pfet mirror array neuron neuron_open neuron_stage synapse code_enable
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: default all venv gds netlists signoff test check-rings check-coupling mc clean
default: all signoff

all: venv gds netlists

venv: .venv/stamp
.venv/stamp: pyproject.toml
	$(PYTHON3) -m venv .venv
	.venv/bin/python -m pip install --quiet --no-cache-dir -e ".[test]"
	touch $@

# one run of the builder writes both views of every cell
gds netlists: build/stamp
build/stamp: .venv/stamp $(wildcard jujgen/*.py jujgen/*/*.py)
	$(PY) -m jujgen.build
	touch $@

signoff:
	signoff run signoff/neuron.toml

test:
	$(PY) -m pytest -q tests

# the project's own guard-ring check on every built block 
check-rings:
	$(PY) -m jujgen.checks.rings $(GDS)

# couplings that would close a loop inside the extracted open chain
check-coupling:
	signoff extract signoff/neuron.toml neuron_open
	$(PY) -m jujgen.checks.coupling build/extracted/neuron_open.spice

# more Monte Carlo samples of row 5 than CI runs: make mc N=300 SEED=7
N ?= 300
SEED ?= 1
J ?= 2
mc: build/stamp
	signoff sim signoff/neuron.toml mc --samples $(N) --seed $(SEED) -j $(J) --out build/mc
	$(PY) -m jujgen.analysis.mcsummary build/mc/spec/values.csv

clean:
	rm -rf build
