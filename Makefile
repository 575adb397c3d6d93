# delta-tank: vco_x spine flow.  `make` runs the whole flow on its default block and ends
# in a short report; `make test` runs the tests (CI calls it through .ci/run).
# Each step is a small script; every step's failure stops the flow.

RUN     ?= runs/vco_x
BLOCK   := vco_x
PY      := .venv/bin/python
# the kit is where $PDK_ROOT says, on every machine: no default path (one line and stop)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: export PDK_ROOT=<the directory holding ihp-sg13g2>)
endif
export PDK_ROOT
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

GDS := $(RUN)/$(BLOCK).gds
CDL := $(RUN)/$(BLOCK).cdl
SRC := blocks/$(BLOCK)/sizes.toml blocks/$(BLOCK)/$(BLOCK).spice.j2 deltatank/coil.py \
       deltatank/netlist.py deltatank/templates/devices.j2

# the hand analysis's design point: sizes.toml [design] (tests/cases/test_limits.py holds them equal)
FC := 22.2e9
XI := 1

# the extreme corners the post-layout bench runs at besides tt (spec [corners]), at the
# nominal temperature, and the temperature ends it runs tt at (spec [temps])
CORNERS_X := ss ff
CORNER_RUNS := $(addprefix corner_,$(CORNERS_X))
TEMPS_X := -40 125
TEMP_RUNS := $(addprefix temp_,$(TEMPS_X))

.PHONY: all setup layout netlist drc lvs centroid ringcheck xfmr pex size sim postsim corners $(CORNER_RUNS) temps $(TEMP_RUNS) report test clean em
all: report

setup: .venv/.bootstrapped
.venv/.bootstrapped: scripts/bootstrap.sh scripts/install_kpex.sh scripts/find_python.sh pyproject.toml
	bash scripts/bootstrap.sh
	touch $@

layout: $(GDS)
$(GDS): blocks/$(BLOCK)/layout.py $(SRC) | setup
	mkdir -p $(RUN)
	klayout -zz -rd out=$(abspath $@) -r blocks/$(BLOCK)/layout.py

netlist: $(CDL)
$(CDL): $(SRC) | setup
	$(PY) -m deltatank.netlist $(BLOCK) cdl -o $@

drc: $(GDS)
	$(PY) -m signoff.drc $(GDS) $(BLOCK) $(RUN)/drc

lvs: $(GDS) $(CDL)
	$(PY) -m signoff.lvs $(GDS) $(CDL) $(BLOCK) $(RUN)/lvs

# the pair in common centroid with dummies, read from the layout as LVS extracted it
centroid: lvs
	$(PY) -m signoff.centroid $(RUN)/lvs/$(BLOCK).lvsdb $(BLOCK) $(RUN)/centroid.json

ringcheck: $(GDS)
	$(PY) -m signoff.ringcheck $(GDS) $(BLOCK) $(RUN)/ringcheck.json

# the transformer model against the stored field solve (tests/cases/em_$(BLOCK)_xfmr.json).
# A miss (exit 1) is a measured figure that stands in the unmet list (spec/deliverables.toml
# xfmr_model), not a broken flow; bad input or a crash (exit 2) stops it.
xfmr: | setup
	$(PY) -m signoff.xfmrcheck $(BLOCK) $(RUN)/xfmr || [ $$? -eq 1 ]

pex: $(GDS)
	$(PY) -m signoff.pex $(GDS) $(RUN)/pex

# milestone-1 hand analysis (spec/milestone1.md): the equations' design and the hand figures
# of the sizes as built, beside the bench's in the report
size: | setup
	$(PY) -m deltatank.size --fc $(FC) --xi $(XI) --k 0.63 --out $(RUN)/size

sim: | setup
	$(PY) -m blocks.$(BLOCK).bench --out $(RUN)/pre

postsim: pex
	$(PY) -m blocks.$(BLOCK).bench --out $(RUN)/post --dut $(RUN)/pex/$(BLOCK)_post.spice

# the post-layout bench at the extreme corners: a gate that fails there is a finding for the
# unmet list (spec/deliverables.toml vco_x_corner_gates, rows 1 and 3), not a broken flow
corners: $(CORNER_RUNS)
$(CORNER_RUNS): corner_%: pex
	$(PY) -m blocks.$(BLOCK).bench --out $(RUN)/post_$* --dut $(RUN)/pex/$(BLOCK)_post.spice \
	  --corner $* || [ $$? -eq 1 ]

# tt at the temperature ends (above 27 C the bench uses the run-time fix of the kit's
# varactor card: deltatank.kit.shadow_hot_varactor); a finding, not a broken flow
temps: $(TEMP_RUNS)
$(TEMP_RUNS): temp_%: pex
	$(PY) -m blocks.$(BLOCK).bench --out $(RUN)/post_tt_$* --dut $(RUN)/pex/$(BLOCK)_post.spice \
	  --corner tt --temp $* || [ $$? -eq 1 ]

# rows 2, 7 and 10: impulse-sensitivity phase noise of the extracted netlist, the brief's
# command at tt, ss and ff (rows 2 and 7 are judged at tt, the others are reported), in its
# short form (one side injected, q only; deltatank.pn.FORMS), as CI runs it
PN_CORNERS ?= tt,ss,ff
PN_FORM ?= short
pnpost: pex
	$(PY) -m deltatank.pn --variant x --corners $(PN_CORNERS) --form $(PN_FORM) \
	  --dut $(RUN)/pex/$(BLOCK)_post.spice --out $(RUN)/pn_post

report: drc lvs centroid ringcheck xfmr size sim postsim corners temps pnpost
	$(PY) -m signoff.report $(RUN)

# the block's datasheet (blocks/vco_x/README.md and its plots in doc/) from this run
.PHONY: datasheet
datasheet: report
	$(PY) -m signoff.datasheet $(RUN) blocks/$(BLOCK)

# 3-D FEM field solve of the transformer (emerge, own venv .venv-em; README "Field solve"):
# the block's drawn transformer and the guard-ring study, stored as the committed fixture
# tests/cases/em_$(BLOCK)_xfmr.json that `make xfmr` and the tests hold the model against
EM_VARIANTS := drawn ring_closed_metal1 no_ring
em: | setup
	bash scripts/install_emerge.sh
	$(PY) -m signoff.xfmrcheck --geometries $(BLOCK) $(RUN)/em
	for v in $(EM_VARIANTS); do \
	  .venv-em/bin/python -m signoff.em $(RUN)/em/$$v/geom.json $(RUN)/em/$$v/result.json || exit 1; done
	$(PY) -m signoff.xfmrcheck --store $(BLOCK) $(RUN)/em

# impulse-sensitivity phase noise (deltatank.pn, README "Phase noise"): vco_x post-layout at
# tt in the full form (every node injected at q and q/2, 32 phases, 20 periods apart): the
# short form's figures checked, and the linearity in the charge shown, at both VTUNE ends
.PHONY: pn pnval pnpost
pn: pex
	$(PY) -m deltatank.pn --variant x --corners tt --form full --dut $(RUN)/pex/$(BLOCK)_post.spice \
	  --out $(RUN)/pn

# the method's two validations in their full form: the 2 GHz ideal-tank oscillator against
# eight fixed-seed noise transients of 40 us (trnoise's process, numpy's samples: within 3 dB
# at 0.3-10 MHz), and the static case
pnval: | setup
	$(PY) -m deltatank.pn --validate full --out $(RUN)/pnval

# a benchmark, not a test: the ISF's CPU against a brute-force noise transient's at equal
# confidence (+-0.5 dB at 1 MHz), vco_x post-layout at tt, measured in one run
.PHONY: pnbench
pnbench: pex
	$(PY) -m deltatank.pn --benchmark --corners tt --dut $(RUN)/pex/$(BLOCK)_post.spice --out $(RUN)/pnbench

test: setup
	$(PY) -m pytest -p no:cacheprovider --durations=15 tests/cases

clean:
	rm -rf runs
