# Trimmed bandgap reference

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
MAIN := signoff/ilmtrimbandgap.toml
NETLISTS := spice/bg_res.sp spice/bg_trim.sp
DRAWN := bg_pnp_array bg_res bg_inpair
GDS := $(DRAWN:%=build/gds/%.gds)

.PHONY: all netlists layout gmid check-netlists pytest signoff pending test results clean

all: netlists layout gmid signoff results

# regular netlists typed out by their generators
spice/bg_res.sp: spice/make_bg_res.py
	$(PYTHON) spice/make_bg_res.py > $@

spice/bg_trim.sp: spice/make_bg_trim.py
	$(PYTHON) spice/make_bg_trim.py > $@

netlists: $(NETLISTS)

# drawn core, written by the gdstk scripts
build/gds/%.gds: layout/%.py layout/layers.py
	@mkdir -p build/gds
	$(PYTHON) layout/$*.py $@

layout: $(GDS)

# fail when a committed netlist differs from its generator's output
check-netlists:
	@echo "check-netlists: bg_res and bg_trim against their generators"
	@$(PYTHON) spice/make_bg_res.py | diff -q - spice/bg_res.sp
	@$(PYTHON) spice/make_bg_trim.py | diff -q - spice/bg_trim.sp

gmid:
	$(PYTHON) -m bandgap.gmid --out build/gmid

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff: $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

results:
	$(PYTHON) -m bandgap.results

test: check-netlists layout gmid pytest signoff pending

clean:
	rm -rf build
