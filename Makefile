# Vintor make targets. Every simulation goes through `signoff` (the project's sign-off tool),
# which supplies the kit's models, the corner, the seed and the leaf cells.
CONFIG  ?= signoff/vintor.toml
CORNER  ?= tt
VDD     ?=
TEMP    ?=
PYTHON  ?= python3

# `make sim` takes a corner by its name (tt, ss_cold, ss_hot, ff_cold, ff_hot) or by its process
# alone (ss, ff): a process alone takes that process's cold corner, with its passives (high R
# and C for ss, low for ff), at VDD and TEMP; VDD and TEMP override any corner's own
SIM_CORNER := $(if $(filter ss ff,$(CORNER)),$(CORNER)_cold,$(CORNER))
AT_ARG := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

# every configuration in signoff/ (the include files, *.limits.toml, *.library.toml,
# *.benches.toml and *.rows.toml, are parts of them, not configurations)
CONFIGS := $(sort $(filter-out %.limits.toml %.library.toml %.benches.toml %.rows.toml,$(wildcard signoff/*.toml)))

.PHONY: sim trim tc pnp nominal test budget layout layout-png signoff mc-long datasheet res \
	crossings datasheet-check psrr-paths deps

# The Python packages that the project imports (python3 is 3.11), each as the module imported:
# the pip package is its first name (klayout.db comes in the package klayout)
PY_MODULES := numpy scipy matplotlib pytest klayout.db

# The three drawn leaves that the configurations in signoff/ take from build/layout/ (their
# `layout` keys): layout/core.py draws all three from its placement tables, the kit's fixed pnp
# cell and Magic's resistor unit, and reads no other file of the project
GDS := build/layout/vintor_pnp.gds build/layout/vintor_res.gds build/layout/vintor_pair.gds

## deps: install, with pip, the Python packages that fail to import (none when all are there);
##       every target that runs the project's Python or signoff's benches takes it first
deps:
	@missing=; for m in $(PY_MODULES); do \
	  $(PYTHON) -c "import $$m" >/dev/null 2>&1 || missing="$$missing $${m%%.*}"; done; \
	if [ -n "$$missing" ]; then echo "deps: installing$$missing"; \
	  $(PYTHON) -m pip install --no-cache-dir -q $$missing || exit 1; fi

# the drawn leaves, drawn when missing or older than layout/core.py (one run writes all three)
$(GDS) &: layout/core.py | deps
	$(PYTHON) layout/core.py build/layout

## sim: the DC, AC, .noise and transient benches at one corner, e.g.
##      make sim CORNER=ss VDD=1.62 TEMP=-40
sim: $(GDS) | deps
	@for b in startup loop psrr noise iq; do \
	  signoff sim $(CONFIG) $$b --corner $(SIM_CORNER) --samples 0 $(AT_ARG) || exit 1; done

## trim: the 5-bit code and residuals of each mismatch sample at typical
trim: $(GDS) | deps
	signoff sim $(CONFIG) trim --corner tt --samples 30
	$(PYTHON) -m vintor.report_trim build/signoff/vintor.sim.trim/spec/trim

## tc: box-method TC after trim at one corner
tc: $(GDS) | deps
	signoff sim $(CONFIG) tc --corner $(CORNER) --samples 0

## nominal: the code of least box TC at typical and its Vout at 27 C (the nominal constant)
nominal: $(GDS) | deps
	signoff sim $(CONFIG) nominal --corner tt --samples 0
	@grep -h "^nominal:" build/signoff/vintor.sim.nominal/spec/nominal/tt/command.log

## psrr-paths: each supply path's share of the PSRR at DC, 100 kHz and 1 MHz, at one corner and
##             the codes given (default 0, 16 and 31), e.g. make psrr-paths CORNER=ss_hot CODES=16,31;
##             each run's table is paths.md in its folder under build/signoff/
CODES ?= 0,16,31
psrr-paths: $(GDS) | deps
	signoff sim $(CONFIG) psrr_paths --corner $(SIM_CORNER) --samples 0 --at code=$(CODES) $(AT_ARG)
	@for f in build/signoff/$(basename $(notdir $(CONFIG))).sim.psrr_paths/spec/psrr_paths/*/paths.md; do \
	  cat $$f; echo; done

## pnp: the diode block alone beside the small unit (VEB, dVEB bow, noise at node a)
pnp: $(GDS) | deps
	signoff sim $(CONFIG) pnp --corner $(CORNER)

## layout: the drawn core (pnp array, resistor row, input pair) into build/layout/, drawn again
##         every time (the files above are drawn only when missing or out of date)
layout: | deps
	$(PYTHON) layout/core.py build/layout

## layout-png: the small pictures of the drawn leaves in docs/ (generated: layout/png.py), from
##             the leaves drawn again from source (make layout)
layout-png: layout
	$(PYTHON) layout/png.py build/layout docs

## signoff: `signoff run` whole on every configuration in signoff/; each one's verdict is
## printed, and the target fails if any of them failed. It draws the leaves again from source
## first (make layout), so that it never judges a GDS left in build/layout/ by hand
signoff: layout
	@fail=0; for c in $(CONFIGS); do echo "==== signoff run $$c"; \
	  signoff run $$c || fail=1; done; exit $$fail

## test: the README's test command: the Python packages (deps), the layout from source, unit
## tests, the whole sign-off run on every configuration, then the datasheet's table against
## that run
test: layout | deps
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory datasheet-check

## crossings: the crossings scan, outside CI (docs/crossings.md)
crossings: $(GDS) | deps
	bash runs/crossings/scan.sh

## res: regenerate ip/vintor_res.sp from its generator
res:
	$(PYTHON) ip/gen_vintor_res.py

## budget: the model's error budget and noise split at one corner, beside the circuit's box TC
##         and the noise deck's .noise total, e.g. make budget CORNER=tt, or at a crossing
##         corner of its own configuration: make budget CONFIG=signoff/vintor_edges.toml
##         CORNER=sf_hot_low
budget: $(GDS) | deps
	$(PYTHON) -m vintor.budget --config $(CONFIG) --corner $(SIM_CORNER) \
	  --out build/budget_$(SIM_CORNER).md

## mc-long: the model's long yield run (10,000 samples at tt, ss_cold and ff_hot), recorded in
##          runs/mc-long/ pass or fail; not part of CI
mc-long: $(GDS) | deps
	$(PYTHON) -m vintor.mclong

## datasheet: docs/datasheet.md and its curves from the whole runs of `make signoff`
datasheet: $(GDS) | deps
	$(PYTHON) -m vintor.datasheet

## datasheet-check: the datasheet's table against a new whole run (CI, after make signoff)
datasheet-check: $(GDS) | deps
	$(PYTHON) -m vintor.datasheet --check
