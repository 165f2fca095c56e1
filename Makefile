#------------------------------------------------------------------------------
# Makefile  --  KAKIA: layout, typical run, tests and sign-off
#------------------------------------------------------------------------------
CONFIG   := signoff/kakia.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL  := iq func ac noise pm opamp_ol dac dac_tc ls pdseq pd pd_overlap wake trim gainerr cmrr rules
DRAWN    := opamp trim_dac6 trim_dac5 dac_ref
GDS      := $(DRAWN:%=build/gds/%.gds)
PYTHON   := python3
RUN      ?= the last sign-off run in build/signoff

.PHONY: typical test pytest generated layout signoff crossings pictures curves characteristics clean

#------------------------------------------------------------------------------
# Whole amplifier at typical
#------------------------------------------------------------------------------
typical: layout cosim
	@for bench in $(TYPICAL); do \
	    signoff sim $(CONFIG) $$bench --corner tt | grep -v '^Not a sign-off' || exit 1; \
	done

#------------------------------------------------------------------------------
# Layout of the drawn cells
#------------------------------------------------------------------------------
layout: $(GDS)

build/gds/%.gds: layout/%.py
	$(PYTHON) $<

pictures: $(GDS)
	for cell in $(DRAWN); do \
	    $(PYTHON) doc/layout_png.py build/gds/$$cell.gds doc/layout_$$cell.png || exit 1; \
	done

#------------------------------------------------------------------------------
# Continuous integration
#------------------------------------------------------------------------------
test: pytest generated layout signoff

pytest: cosim
	$(PYTHON) -m pytest -q tests

# cells/gain_string.sp is written by cells/gain_string.py and must match it
generated:
	$(PYTHON) cells/gain_string.py | diff -u cells/gain_string.sp -

# Every configuration runs whole, even after one has failed.
signoff: layout cosim
	@cat signoff/pending
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

#------------------------------------------------------------------------------
# Model and its yield
#------------------------------------------------------------------------------
.PHONY: model yield

model: build/model/kakia.osdi

build/model/kakia.osdi: model/kakia.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# outside CI: the trim on the model over mismatch draws, into doc/yield.md
yield: model
	$(PYTHON) -m model.yield

#------------------------------------------------------------------------------
# Control logic
#------------------------------------------------------------------------------
.PHONY: logic flow cosim

COSIM := build/logic/kakia_ctrl_cosim.vvp

logic:
	$(PYTHON) tb/run.py

flow:
	$(PYTHON) flow/run.py

# kakia_ctrl for d_cosim in the func bench. The wrapper goes first because
# it carries the timescale.
cosim: $(COSIM)

$(COSIM): tb/kakia_ctrl_cosim.sv rtl/kakia_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s kakia_ctrl_cosim -o $@ $^

#------------------------------------------------------------------------------
# Outside CI
#------------------------------------------------------------------------------
# block benches at the crossings of the ranges, into doc/crossings.md
crossings: layout
	$(PYTHON) crossings/run.py

# datasheet curves from the decks in doc/curves/, the last sign-off run's
# trim rows and the yield (needs matplotlib)
curves: layout
	$(PYTHON) doc/curves.py --run "$(RUN)"

# datasheet characteristics from the last sign-off runs
characteristics:
	$(PYTHON) doc/characteristics.py "$(RUN)" build/signoff/kakia build/signoff/kakia_hot

clean:
	rm -rf build
