# ebetail: benches, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/ebetail.toml
CORNER ?= typical
STAMP := build/.deps

.PHONY: deps lane model test unit signoff channel block plots clean logic prbs31-long crossings flow layout-plot tau-seeds

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	@mkdir -p build && touch $@

deps: $(STAMP)

# block simulations, the logic trained on the model, then the lane on transistors at one corner
lane: $(STAMP)
	signoff sim $(CONFIG) lane --corner $(CORNER)

# the same chain up to the model's figures, without the transistor lane
model: $(STAMP)
	signoff sim $(CONFIG) model --corner $(CORNER)

# the unit tests beside the whole sign-off, which takes most of the time; the unit
# tests' log is printed after the sign-off's, and either failing fails the target.
# -j 24 starts every bench run at once, so the long wire-load run need not wait for
# a free runner; the benches' ngspice slots still hold the machine to one simulation
# a core.
SIGNOFF_JOBS ?= 24
test: $(STAMP)
	@mkdir -p build
	$(PYTHON) -m pytest -q tests > build/unit.log 2>&1 & unit=$$!; \
	signoff run $(CONFIG) -j $(SIGNOFF_JOBS); signoff_status=$$?; \
	wait $$unit; unit_status=$$?; \
	echo; echo "Unit tests (build/unit.log):"; cat build/unit.log; \
	test $$signoff_status -eq 0 && test $$unit_status -eq 0

unit: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP)
	signoff run $(CONFIG)

channel: $(STAMP)
	signoff sim $(CONFIG) channel --corner $(CORNER)

# lint, synthesis and reset checks of the receive logic (Icarus, Verilator, Yosys)
.PHONY: rtl
rtl: $(STAMP)
	$(PYTHON) -m pytest -q tests/test_rtl.py

# one block bench while designing: make block BENCH=ctle CORNER=slow
block: $(STAMP)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# block decks and the tap bench at the specification's corner crossings, one run after
# another; CORNERS=1 adds typical, slow and fast beside them, and the table lands in
# build/crossings/summary.md
CROSSINGS_JOBS ?= 1
crossings: $(STAMP)
	$(PYTHON) benches/crossings.py $(if $(CORNERS),--corners) --jobs $(CROSSINGS_JOBS)

# rx_logic in Icarus around the model: every case of the logic bench
logic: $(STAMP)
	$(PYTHON) benches/logic.py bench

# tau's seed runs of design review 19, 26 and 29 on the model, by hand: 280 trainings
# on 3 jobs, about 22 minutes; SEEDS=20 takes the first 20 seeds of each set. The
# table is printed and every run lands in build/tau_seeds.json.
TAU_JOBS ?= 3
tau-seeds: $(STAMP)
	$(PYTHON) benches/tau_seeds.py --jobs $(TAU_JOBS) $(if $(SEEDS),--seeds $(SEEDS))

# rx_logic trained on PRBS31 on each corner's parameter file, then BITS of PRBS31 on the
# model with its noise and jitter, every decision compared
BITS ?= 1e8
prbs31-long: $(STAMP)
	$(PYTHON) benches/prbs31_long.py --bits $(BITS)

# figures for the documents, from the last lane run at this corner
plots: $(STAMP)
	$(PYTHON) benches/plots.py build/signoff/ebetail.sim.lane/spec/lane/$(CORNER) doc/plots

# rx_logic through the kit's stock OpenROAD flow in build/flow (flow/run), and its
# slacks, routing violations, cells, area and power as the flow bench prints them
flow: $(STAMP)
	$(PYTHON) benches/flow.py

# the routed layout of the last make flow, drawn by KLayout
layout-plot:
	$(PYTHON_EXE) flow/plot_layout.py build/flow doc/plots/rx_logic_layout.png

clean:
	rm -rf build

# model parameter files for the tests, from the block simulations at every corner
.PHONY: cases
cases: $(STAMP)
	signoff sim $(CONFIG) blocks
	mkdir -p tests/cases
	for corner in typical slow fast; do \
	  $(PYTHON) -c 'import json, sys; p = json.load(open(sys.argv[1])); p["generator"] = "make cases: " + p["generator"]; open(sys.argv[2], "w").write(json.dumps(p, indent=1) + "\n")' \
	    build/signoff/ebetail.sim.blocks/spec/blocks/$$corner/model_params.json tests/cases/model_$$corner.json || exit 1; \
	done
