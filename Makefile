#------------------------------------------------------------------------------
# Makefile  --  KAKIA: layout, typical run, tests and sign-off
#------------------------------------------------------------------------------
CONFIG   := signoff/kakia.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL  := iq func ac noise pm opamp_ol dac ls trim gainerr cmrr rules
DRAWN    := opamp trim_dac6
GDS      := $(DRAWN:%=build/gds/%.gds)
PYTHON   := python3

.PHONY: typical test pytest generated layout signoff crossings pictures clean

#------------------------------------------------------------------------------
# Whole amplifier at typical
#------------------------------------------------------------------------------
typical: layout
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

pytest:
	$(PYTHON) -m pytest -q tests

# cells/gain_string.sp is written by cells/gain_string.py and must match it
generated:
	$(PYTHON) cells/gain_string.py | diff -u cells/gain_string.sp -

# Every configuration runs whole, even after one has failed.
signoff: layout
	@cat signoff/pending
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

#------------------------------------------------------------------------------
# Outside CI
#------------------------------------------------------------------------------
# block benches at the crossings of the ranges, into doc/crossings.md
crossings: layout
	$(PYTHON) crossings/run.py

clean:
	rm -rf build
