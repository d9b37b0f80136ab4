CONFIG := signoff/pomflashdriver.toml
BENCHES := hd3 ac cmt cm cm_op cmloop noise offset startup step pd powerup model
CHANNEL := signoff/pomflashchannel.toml
CHANNEL_BENCHES := conv thresholds trim decide cmpnoise cin ladder clock
CELLS := $(wildcard cells/*.sp)
DRAWN := pfd_core pfd_couple pfd_cmsense pfd_bias
GDS := $(DRAWN:%=build/layout/%.gds)
NETLISTS := $(DRAWN:%=build/extracted/%_folded.spice)
export PDK ?= ihp-sg13g2

# PYTHON
# numpy and pytest live in a virtual environment under build/, because Debian's python3 refuses
# installs into itself. Its bin/ leads the path, so the benches' python3 posts find them too.
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

$(VENV)/ready:
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check numpy pytest
	touch $@

$(VENV)/plot: $(VENV)/ready
	$(VENV)/bin/pip install --quiet --disable-pip-version-check matplotlib
	touch $@

.PHONY: all tt test headroom budget extract plots model-sweep results signoff crossed clean

# NETLIST CHECK
# Every cell and the top level must load and reach an operating point at tt, with every cell
# drawn and extracted.
all: build/netlist.ok build/rtl/pfc_encoder.vvp

build/netlist.ok: $(VENV)/ready $(CELLS) benches/harness.inc benches/cm_op.sp $(NETLISTS)
	@mkdir -p build
	signoff sim $(CONFIG) cm_op --corner tt --samples 0 > build/netlist.log 2>&1 || { cat build/netlist.log; exit 1; }
	grep -q "^cm_op tt: cm_err_mv=" build/netlist.log || { cat build/netlist.log; exit 1; }
	touch $@

# CHANNEL NETLISTS
# The flash's and the channel's structural netlists and the benches' trim harness are written by
# one script, because they carry 31 comparators with six trim pins each.
.PHONY: netlists
netlists:
	$(PYTHON) scripts/channel_netlist.py

# ENCODER
# Icarus compiles the encoder's RTL for the channel's benches, which run it inside ngspice
# through d_cosim.
build/rtl/pfc_encoder.vvp: rtl/pfc_encoder.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# MAIN JOB
# Every bench of the driver and of the channel runs even where a row misses, and the misses are
# listed at the end. A bench that fails without a missed row (a crash, a failed measurement)
# stops the job with an error.
tt: all
	@missed=""; broken=""; \
	for run in $(BENCHES:%=$(CONFIG):%) $(CHANNEL_BENCHES:%=$(CHANNEL):%); do \
	  config=$${run%%:*}; bench=$${run##*:}; \
	  signoff sim $$config $$bench --corner tt --samples 0 > build/tt_$$bench.log 2>&1; status=$$?; \
	  cat build/tt_$$bench.log; \
	  if grep -q "^row .*missed" build/tt_$$bench.log; then missed="$$missed $$bench"; \
	  elif [ $$status -ne 0 ]; then broken="$$broken $$bench"; fi; \
	done; \
	if [ -n "$$missed" ]; then echo "tt: rows missed in:$$missed (see signoff/pending)"; else echo "tt: every row met"; fi; \
	if [ -n "$$broken" ]; then echo "tt: benches that failed to run:$$broken"; exit 1; fi

# The tests include the wide-line spacing of the drawn cells (tests/test_spacing.py).
test: $(VENV)/ready $(GDS)
	$(PYTHON) -m pytest -q

# HEADROOM TABLES
headroom: doc/headroom.rst doc/headroom_dc_coupled.rst

doc/headroom.rst: scripts/headroom.py $(CELLS) benches/harness.inc | $(VENV)/ready
	$(PYTHON) scripts/headroom.py -o $@

doc/headroom_dc_coupled.rst: scripts/headroom.py $(CELLS) benches/harness.inc | $(VENV)/ready
	$(PYTHON) scripts/headroom.py --gate-cm 0.9 --corner ss_cold --corner ff_hot -o $@

# GAIN BUDGET
budget: doc/gain_budget.rst doc/gain_law.rst

doc/gain_budget.rst: scripts/gainbudget.py scripts/headroom.py $(CELLS) benches/harness.inc | $(VENV)/ready
	$(PYTHON) scripts/gainbudget.py -o $@

# Every code at every locked corner and three temperatures, three ngspice runs at once.
.PHONY: gain-law
gain-law: doc/gain_law.rst

doc/gain_law.rst: scripts/gainlaw.py scripts/headroom.py scripts/rst.py $(CELLS) benches/harness.inc | $(VENV)/ready
	$(PYTHON) scripts/gainlaw.py -j 3 -o $@

# POWER-DOWN BRANCHES
.PHONY: pd-branches
pd-branches: doc/pd_branches.rst

doc/pd_branches.rst: scripts/pd_branches.py scripts/headroom.py scripts/rst.py $(CELLS) benches/harness.inc | $(VENV)/ready
	$(PYTHON) scripts/pd_branches.py -o $@

# ATTENUATOR SWITCH SWEEP
# Outside CI. The attenuator's PMOS width is set in a temporary copy of the core, and the
# cell itself is never changed.
.PHONY: switch-sweep
switch-sweep: doc/switch_sweep.rst

doc/switch_sweep.rst: scripts/switch_sweep.py scripts/gainlaw.py scripts/headroom.py scripts/rst.py $(CELLS) benches/harness.inc | $(VENV)/ready
	$(PYTHON) scripts/switch_sweep.py -j 3 -o $@

# DATASHEET CURVES AND MODEL RECORDS
# matplotlib draws the curves; it is needed here only, not by the sign-off.
plots: $(NETLISTS) $(VENV)/plot
	$(PYTHON) scripts/plots.py -o doc/plots

model-sweep: $(NETLISTS) $(VENV)/plot
	$(PYTHON) scripts/model_sweep.py -o doc/model_sweep.rst --plot doc/plots/hd3_swing.png

results: $(VENV)/ready
	$(PYTHON) scripts/results.py -o doc/results.rst

# CROSSED CORNERS
# Outside CI. The short benches run once at each crossing of supply, temperature and the kit's
# MOS, resistor and capacitor corners that the locked corners leave out, one ngspice thread a run.
CROSSED_CONFIG := benches/crossed_corners.toml
CROSSED = $(shell sed -n 's/^name = "\(.*\)"/\1/p' $(CROSSED_CONFIG))
CROSSED_BENCHES := hd3 ac cm cm_op cmloop noise startup step pd powerup
JOBS ?= $(shell nproc)

crossed: all
	rm -rf build/crossed
	mkdir -p build/crossed
	printf '%s\n' $(foreach corner,$(CROSSED),$(foreach bench,$(CROSSED_BENCHES),$(corner).$(bench))) | \
	  xargs -P $(JOBS) -I RUN sh -c 'corner=$${1%.*}; bench=$${1#*.}; \
	    signoff sim $(CROSSED_CONFIG) $$bench --corner $$corner --samples 0 -j 1 --out build/crossed/$$1 \
	      > build/crossed/$$1.log 2>&1; echo "exit status $$?" >> build/crossed/$$1.log' sh RUN
	$(PYTHON) scripts/crossed.py $(CROSSED_CONFIG) build/crossed -o doc/crossed_corners.rst

signoff: all
	@status=0; \
	for config in signoff/*.toml; do \
	  case "$$config" in *.limits.toml) continue ;; esac; \
	  signoff run "$$config" || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build spec

include model/Makefile.inc

# LAYOUT
# The PCells of SG13_dev need the KLayout application with the kit on KLAYOUT_PATH. One script
# draws each cell, and doc/layout.png shows the four side by side.
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: layout
layout: $(GDS) doc/layout.png

# The kit's PCell library writes and deletes fixed-name modules in the temporary folder as KLayout
# starts, so each run gets a folder of its own: two at once (the planted faults are built side by
# side) otherwise delete each other's.
build/layout/%.gds: layout/%.py layout/draw.py cells/%.sp
	@mkdir -p build/layout build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(KLAYOUT) -r $<

doc/layout.png: layout/plot.py $(GDS)
	@mkdir -p build/tmp/plot
	TMPDIR=$(CURDIR)/build/tmp/plot $(KLAYOUT) -r layout/plot.py

# EXTRACTION
# Magic's netlist of each cell from signoff, with its repeated fingers and units folded into m,
# which the sign-off configurations simulate in place of the schematics.
extract: $(NETLISTS)

$(NETLISTS): build/extracted/%_folded.spice: layout/merge.py build/layout/%.gds | $(VENV)/ready
	signoff extract signoff/$*.toml $* -D folded= > build/layout/extract_$*.log 2>&1 || { cat build/layout/extract_$*.log; exit 1; }
	$(PYTHON) layout/merge.py build/extracted/$*.spice -o $@
