#==============================================================================
# Makefile    Benches, tests and sign-off of capnull
#==============================================================================

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -ec

CONFIG  := signoff/capnull.toml
CORNER  ?= tt_1v8_27
BENCHES := transfer dcgain loopgain channel_loop thd settle offset idd startup noise rz_track adc_switch
BENCH   ?= $(BENCHES)
PYTHON  ?= python3

.PHONY: bench test pytest signoff pending layout extract model sweeps datasheet

#------------------------------------------------------------------------------
# Benches, one corner
#------------------------------------------------------------------------------
# Every block is still a schematic, so every figure is tagged so. A bench
# whose row is missed still prints its figures, and make returns non-zero.

TAG := sed -E -e '/^Not a sign-off/d' -e '/^row /d' \
         -e 's/: /:\n    /' -e 's/, /  (schematic)\n    /g' -e 's/=/ = /g' -e '/ = /s/$$/  (schematic)/'

bench:
	@status=0; \
	for bench in $(BENCH); do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) | $(TAG) || status=1; \
	done; \
	exit $$status

#------------------------------------------------------------------------------
# Tests and sign-off
#------------------------------------------------------------------------------

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; \
	  signoff run $$config; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending

#------------------------------------------------------------------------------
# Not built yet
#------------------------------------------------------------------------------
# These targets stand in signoff/pending until their parts exist.

layout extract model sweeps datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2
	@exit 1
