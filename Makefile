#==============================================================================
# Makefile    Benches, tests and sign-off of capnull
#==============================================================================

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -ec

CONFIG  := signoff/capnull.toml
CORNER  ?= tt_1v8_27
BENCHES := transfer dcgain loopgain looptrip channel_loop thd settle offset idd startup wake rewake psrr noise rz_track adc_switch track model
BENCH   ?= $(BENCHES)
PYTHON  ?= python3

.PHONY: bench test pytest signoff pending layout pdn pictures extract crossings model sweeps datasheet wakeup dipfigure

#------------------------------------------------------------------------------
# Benches, one corner
#------------------------------------------------------------------------------
# Each figure is tagged extracted only where every capnull block of its bench
# is drawn, and schematic otherwise, as signoff's closing line and the run
# folder it names say. An unread line prints the bench untagged and fails. The
# model bench's figures are the model's, but for the transistors' own follower
# UGF. A bench whose row is missed still prints its figures, and make returns
# non-zero. OUT gives each bench its own run folder under it. The source is
# known only at run time, so it is spliced into the quoted sed program.

tag = sed -E -e '/^Not a sign-off/d' -e '/^row /d' \
        -e 's/: /:\n    /' -e 's/, /  ($(1))\n    /g' -e 's/=/ = /g' -e '/ = /s/$$/  ($(1))/'
model_tag = $(call tag,model) | sed -E '/ugf_transistors/s/\(model\)$$/(extracted)/'
out       = $(if $(OUT),--out $(OUT)/$(1))

bench: layout
	@status=0; \
	for bench in $(BENCH); do \
	  if [ $$bench = model ]; then \
	    signoff sim $(CONFIG) model --corner $(CORNER) $(call out,model) | $(model_tag) || status=1; \
	  else \
	    output=$$(signoff sim $(CONFIG) $$bench --corner $(CORNER) $(call out,$$bench)) || status=1; \
	    if source=$$(printf '%s\n' "$$output" | $(PYTHON) benches/netlist_source.py $$bench); then \
	      printf '%s\n' "$$output" | $(call tag,'"$$source"'); \
	    else \
	      printf '%s\n' "$$output"; status=1; \
	    fi; \
	  fi; \
	done; \
	exit $$status

#------------------------------------------------------------------------------
# Tests and sign-off
#------------------------------------------------------------------------------

test: pytest signoff pdn datasheet pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; \
	  signoff run $$config; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending

#------------------------------------------------------------------------------
# Layout
#------------------------------------------------------------------------------
# The layout script needs the klayout module, which only $(PYTHON_EXE) has.

# The macro's LVS netlist is the channel's schematic without its cw_ wire
# load estimates, which the drawn wiring replaces.

layout:
	@test -n "$(PYTHON_EXE)" || { echo "make layout: PYTHON_EXE is not set (a Python with the klayout module)" >&2; exit 1; }
	$(PYTHON_EXE) layout/capnull_core.py
	$(PYTHON_EXE) layout/capnull_bias.py
	$(PYTHON_EXE) layout/capnull_divider.py
	$(PYTHON_EXE) layout/capnull_ready.py
	$(PYTHON_EXE) layout/capnull_enable.py
	$(PYTHON_EXE) layout/capnull.py
	@mkdir -p build/lvs
	sed '/^cw_/d' spice/capnull.spice > build/lvs/capnull.spice

# The macro's LEF under the kit flow's own power grid, one thread

PLATFORM_DIR ?= /opt/orfs/flow/platforms/sky130hd

pdn: layout
	@test -d "$(PLATFORM_DIR)" || { echo "make pdn: no OpenROAD platform at $(PLATFORM_DIR)" >&2; exit 1; }
	@mkdir -p build/pdn
	PLATFORM_DIR=$(PLATFORM_DIR) openroad -exit -threads 1 -log build/pdn/pdn_check.log layout/pdn_check.tcl > /dev/null
	@grep -q "pdn_check: VDD and VSS connected" build/pdn/pdn_check.log || { tail -5 build/pdn/pdn_check.log; exit 1; }
	@echo "make pdn: VDD and VSS of the macro connect to the kit flow's grid"

# Pictures of the drawn cells for the datasheet, rendered from their GDS

CELLS := capnull capnull_core capnull_bias capnull_divider capnull_ready capnull_enable

pictures: layout
	@for cell in $(CELLS); do \
	  $(PYTHON_EXE) layout/plot_layout.py build/gds/$$cell.gds doc/$${cell}_layout.png; \
	done

extract: layout
	signoff extract signoff/capnull_core.toml capnull_core capnull_bias
	signoff extract signoff/capnull_divider.toml capnull_divider
	signoff extract signoff/capnull_ready.toml capnull_ready
	signoff extract signoff/capnull_enable.toml capnull_enable
	signoff extract signoff/capnull_macro.toml capnull

#------------------------------------------------------------------------------
# Crossings of the corner ranges
#------------------------------------------------------------------------------
# Each block's shortest bench at the corners that pull process, supply,
# temperature and the passives apart, outside CI. The mismatch rows keep their
# own corners in make test, so these runs take no samples. The saturation
# margins are read on the schematic, whose device names the probes carry. The
# interlock's rows run with their samples at the nfet and pfet crossings.

CROSSINGS        := signoff/crossings/capnull_crossings.toml
MARGINS          := signoff/crossings/capnull_margins.toml
CROSSING_CORNERS := ss_1v7_m40,ff_1v7_105,ss_1v7_105_rclow,ss_1v7_m40_rclow,ff_1v9_m40_rchigh,ff_1v9_105_rchigh
CROSSING_BENCHES := transfer loopgain startup rz_track settle wake rewake psrr dip
INTERLOCK_CORNERS := fs_1v7_m40,sf_1v7_m40
INTERLOCK_BENCHES := startup rz_track looptrip

crossings: layout
	@status=0; \
	signoff sim $(MARGINS) op_margin --corner $(CROSSING_CORNERS) --samples 0 -j 2 \
	  --out build/crossings/op_margin | $(call tag,schematic) || status=1; \
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 -j 2 \
	    --out build/crossings/$$bench || status=1; \
	done; \
	for bench in $(INTERLOCK_BENCHES); do \
	  signoff sim $(CROSSINGS) $$bench --corner $(INTERLOCK_CORNERS) --samples 30 -j 2 \
	    --out build/crossings/interlock_$$bench || status=1; \
	done; \
	exit $$status

#------------------------------------------------------------------------------
# Verilog-A model
#------------------------------------------------------------------------------
# The model bench compiles its own copy in each run folder, so sign-off never
# reads build/model.

OSDI := build/model/capnull.osdi

$(OSDI): model/capnull.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

model: layout $(OSDI)
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/run | $(model_tag)

sweeps: layout
	$(PYTHON) model/sweeps.py -j 2

#------------------------------------------------------------------------------
# Datasheet
#------------------------------------------------------------------------------
# Read from the last signoff run of both configurations and from make sweeps,
# so run those first. A missing input stops it.

datasheet:
	$(PYTHON) datasheet/datasheet.py

#------------------------------------------------------------------------------
# Wake-up figure
#------------------------------------------------------------------------------
# One wake bench run with its record switched on, after a 20 us disable at
# the corner where the output overshot most before the cascode park, drawn
# into doc/datasheet/wake_up.png.

wakeup: layout
	PYTHONPATH=datasheet $(PYTHON) datasheet/wake_figure.py

#------------------------------------------------------------------------------
# Dip figure
#------------------------------------------------------------------------------
# One dip bench run with its record switched on, at the corner whose supply
# falls fastest, drawn into doc/datasheet/dip.png.

dipfigure: layout
	PYTHONPATH=datasheet $(PYTHON) datasheet/dip_figure.py
