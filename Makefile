#------------------------------------------------------------------------------
# Makefile  --  KAKIA: typical run, tests and sign-off
#------------------------------------------------------------------------------
CONFIG   := signoff/kakia.toml
TYPICAL  := iq func ac noise pm opamp_ol dac ls trim gainerr cmrr
PYTHON   := python3

.PHONY: typical test pytest generated signoff clean

#------------------------------------------------------------------------------
# Whole amplifier at typical
#------------------------------------------------------------------------------
typical:
	@for bench in $(TYPICAL); do \
	    signoff sim $(CONFIG) $$bench --corner tt | grep -v '^Not a sign-off' || exit 1; \
	done

#------------------------------------------------------------------------------
# Continuous integration
#------------------------------------------------------------------------------
test: pytest generated signoff

pytest:
	$(PYTHON) -m pytest -q tests

# cells/gain_string.sp is written by cells/gain_string.py and must match it
generated:
	$(PYTHON) cells/gain_string.py | diff -u cells/gain_string.sp -

signoff:
	@cat signoff/pending
	signoff run $(CONFIG)

clean:
	rm -rf build
