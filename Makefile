# Trimmed bandgap reference

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
MAIN := signoff/ilmtrimbandgap.toml
NETLISTS := spice/bg_res.sp spice/bg_trim.sp
DRAWN := bg_pnp_array bg_res bg_inpair
GDS := $(DRAWN:%=build/gds/%.gds)

.PHONY: all netlists layout gmid cosim check-netlists pytest signoff pending test results yield datasheet clean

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

# trim register image for d_cosim in the register benches
COSIM := build/cosim/trim_reg_cosim.vvp
COSIM_SOURCES := benches/trim_reg_cosim.sv tb/otp_model.sv tb/trim_reg_supply.sv rtl/trim_top.sv rtl/otp_read.sv rtl/trim_reg.sv
$(COSIM): $(COSIM_SOURCES)
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -Wno-timescale -o $@ $(COSIM_SOURCES)

cosim: $(COSIM)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout cosim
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

# datasheet curves from a sign-off run of the macro, and the layout views
RUN ?= build/signoff/ilmtrimbandgap
PYTHON_EXE ?= python3
datasheet: layout
	$(PYTHON) -m bandgap.curves --run $(RUN) --out doc/figures
	$(PYTHON_EXE) layout/render.py build/gds doc/figures

# trimmed yield on the model, with parameters from the model bench at each corner
YIELD := build/yield
SIM := build/signoff/ilmtrimbandgap.sim
yield: layout cosim
	@mkdir -p $(YIELD)
	@for corner in tt ss_cold ff_hot; do \
	  signoff sim $(MAIN) model --corner $$corner || exit 1; \
	  cp $(SIM).model/spec/model/$$corner/model_params.json $(YIELD)/$$corner.json || exit 1; \
	done
	signoff sim $(MAIN) untrimmed --corner tt --samples 30
	cp $(SIM).untrimmed/spec/values.csv $(YIELD)/untrimmed.csv
	$(PYTHON) -m bandgap.yield_study --samples 10000 \
	  --params tt=$(YIELD)/tt.json --params ss_cold=$(YIELD)/ss_cold.json --params ff_hot=$(YIELD)/ff_hot.json \
	  --transistors $(YIELD)/untrimmed.csv --report runs/yield.txt --plot doc/figures/yield.png

test: check-netlists layout cosim gmid pytest signoff pending

clean:
	rm -rf build
