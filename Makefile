# needlebias build and checks
PYTHON ?= python3
CONFIG := signoff/needlebias.toml

.PHONY: all netlists gmid sizes main pytest signoff test plots crossings clean

all: netlists

netlists: circuit/mirror_array.spice

circuit/mirror_array.spice: tools/mirror_array.py
	$(PYTHON) tools/mirror_array.py --out $@

gmid:
	$(PYTHON) tools/gmid.py

sizes: gmid
	$(PYTHON) tools/size.py

# whole circuit at tt, printing the output currents
main: netlists
	signoff sim $(CONFIG) main --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

test: pytest signoff

plots: netlists
	$(PYTHON) tools/plots.py

# whole-circuit benches at the crossings of the specification's ranges, outside CI
crossings: netlists
	signoff run crossings/needlebias_crossings.toml --out build/runs/crossings/latest -j 2

clean:
	rm -rf build spec
