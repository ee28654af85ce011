# needlebias build and checks
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/needlebias.toml

# Recipes, and the tools they start, find the venv's python first; the sign-off configurations
# name build/venv/bin/python themselves.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv netlists gds layout-plot gmid sizes main pytest signoff test plots crossings trim-spread ramps clean

all: netlists

# Python packages, installed again only when requirements.txt changes in content. Comparing
# the contents rather than mtimes keeps a copied tree, such as the one that signoff plants
# faults in, from reinstalling.
venv:
	@cmp -s requirements.txt $(VENV)/requirements.txt || { \
	  python3 -m venv $(VENV) && \
	  $(PYTHON) -m pip install -q -r requirements.txt && \
	  cp requirements.txt $(VENV)/requirements.txt; }

netlists: circuit/mirror_array.spice

circuit/mirror_array.spice: tools/mirror_array.py | venv
	$(PYTHON) tools/mirror_array.py --out $@

# drawn array, remade on every run
gds: | venv
	$(PYTHON) layout/mirror_array.py --out build/gds/mirror_array.gds

layout-plot: gds
	$(PYTHON) layout/plot.py build/gds/mirror_array.gds --out doc/plots/mirror_array_layout.png

gmid: | venv
	$(PYTHON) tools/gmid.py

sizes: gmid
	$(PYTHON) tools/size.py

# whole circuit at tt, printing the output currents
main: netlists gds | venv
	signoff sim $(CONFIG) main --corner tt

pytest: | venv
	$(PYTHON) -m pytest -q tests

# The two small configurations run beside the whole circuit's, on one core each, because its
# last, longest benches leave cores idle. Each writes its own log, printed when all three are done,
# and any one that fails fails the target.
signoff: netlists gds | venv
	@mkdir -p build/signoff-logs
	@signoff run signoff/mirror_array.toml -j 1 > build/signoff-logs/mirror_array.log 2>&1 & array=$$!; \
	signoff run signoff/needlebias_ss_hot_low.toml -j 1 > build/signoff-logs/needlebias_ss_hot_low.log 2>&1 & hot=$$!; \
	status=0; \
	signoff run $(CONFIG) || status=1; \
	wait $$array || status=1; \
	echo "== signoff/mirror_array.toml"; cat build/signoff-logs/mirror_array.log; \
	wait $$hot || status=1; \
	echo "== signoff/needlebias_ss_hot_low.toml"; cat build/signoff-logs/needlebias_ss_hot_low.log; \
	exit $$status

test: pytest signoff

plots: netlists gds | venv
	$(PYTHON) tools/plots.py

# the production trim on 30 mismatch samples at ss_cold and ff_hot, outside CI
trim-spread: netlists gds | venv
	signoff run records/needlebias_trim_spread.toml --out build/runs/trim/latest -j 2
	$(PYTHON) tools/trim_spread.py build/runs/trim/latest

# whole-circuit benches at the crossings of the specification's ranges, outside CI
crossings: netlists gds | venv
	signoff run crossings/needlebias_crossings.toml --out build/runs/crossings/latest -j 2

# start-up on a 100 us supply ramp at tt, ss_cold, ff_hot and fs, outside CI
ramps: netlists gds | venv
	signoff run crossings/needlebias_ramps.toml --out build/runs/ramps/latest -j 2

clean:
	rm -rf build spec
