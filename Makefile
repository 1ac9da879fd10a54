# ebetail: benches, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/ebetail.toml
CORNER ?= typical
STAMP := build/.deps

.PHONY: deps lane test unit signoff channel block plots clean

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	@mkdir -p build && touch $@

deps: $(STAMP)

# the lane on transistors at one corner, printing its figures
lane: $(STAMP)
	signoff sim $(CONFIG) lane --corner $(CORNER)

# unit tests, then the whole sign-off
test: unit signoff

unit: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP)
	signoff run $(CONFIG)

channel: $(STAMP)
	signoff sim $(CONFIG) channel --corner $(CORNER)

# one block bench while designing: make block BENCH=ctle CORNER=slow
block: $(STAMP)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# figures for the documents, from the last lane run at this corner
plots: $(STAMP)
	$(PYTHON) benches/plots.py build/signoff/ebetail.sim.lane/spec/lane/$(CORNER) doc/plots

clean:
	rm -rf build
