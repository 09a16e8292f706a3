# ronask build and checks

CELLS := bias s2d rect peakdet bpf comp
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Put the project's virtual environment first on PATH, so that the python3 of the recipes and of
# the post commands that signoff starts is the one with the pinned packages. signoff itself starts
# its own Python by an absolute path.
VENV := $(CURDIR)/build/venv
SYSTEM_PATH := $(PATH)
export PATH := $(VENV)/bin:$(PATH)
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

NETLISTS := $(CELLS:%=build/xschem/%.spice)
LOOPS := build/loops/s2d_vtail.spice build/loops/s2d_vx.spice build/loops/s2d_vcm.spice build/loops/bpf_vm.spice
STIMULUS := build/stim/envelope.inc

.PHONY: all venv netlist test check demo crossings montecarlo noisecheck tailcheck figures clean

all: netlist

# Make the environment whenever it is missing or older than requirements.txt. The system Python
# makes it, because a system Python may refuse pip (PEP 668).
VENV_READY := $(VENV)/installed

venv: $(VENV_READY)

$(VENV_READY): requirements.txt
	PATH="$(SYSTEM_PATH)" python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

netlist: $(NETLISTS) $(LOOPS) $(STIMULUS)

# xschem needs a writable .xschem under HOME, so it gets one of its own
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

build/loops/s2d_%.spice: build/xschem/s2d.spice ronask/loopbreak.py | $(VENV_READY)
	@mkdir -p build/loops
	$(PYTHON) -m ronask.loopbreak $< s2d $* $@

build/loops/bpf_%.spice: build/xschem/bpf.spice ronask/loopbreak.py | $(VENV_READY)
	@mkdir -p build/loops
	$(PYTHON) -m ronask.loopbreak $< bpf $* $@

$(STIMULUS): ronask/stimulus.py | $(VENV_READY)
	@mkdir -p build/stim
	$(PYTHON) -m ronask.stimulus $@

test: $(VENV_READY)
	$(PYTHON) -m pytest -v -p no:cacheprovider tests

check: netlist test $(VENV_READY)
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

demo: netlist $(VENV_READY)
	$(PYTHON) -m ronask.demo

# outside CI: block benches at the crossings of the ranges, and the 1% chain under mismatch
crossings: netlist extracted $(VENV_READY)
	signoff run signoff/extra/crossings.toml

montecarlo: netlist extracted $(VENV_READY)
	signoff run signoff/extra/montecarlo.toml

# outside CI: the bp noise estimate against a chain transient with seeded noise sources
noisecheck: netlist $(VENV_READY)
	signoff run signoff/extra/noisecheck.toml -j 2

# outside CI: the env tail with the S2D loop nodes saved, free and with vcm held. signoff run
# exits 1 while the free run misses its row, and the figure then checks every run it reads
tailcheck: netlist extracted $(VENV_READY)
	-signoff run signoff/extra/tailcheck.toml -j 2
	$(PYTHON) -m ronask.tailfigure --out build/tailcheck_tt.png

# Datasheet figures in doc/. Each run is repeated only when the design or its bench is newer.
NOISE_RUN := build/signoff/ronask.sim.noise/spec/noise/tt
CHECK_RUN := build/signoff/noisecheck.sim.noisecheck/spec/noisecheck/tt
DESIGN := $(NETLISTS) spice/core.spice spice/ronask.spice benches/wires.inc

# signoff sim exits 1 while a row of the run misses (bp_noise, noise_method, model_prbs, and
# env_tail judged at the 1% chain of the figure), so a run counts for a figure when its output is
# whole; each figure checks its span
$(NOISE_RUN)/back_density.txt: $(DESIGN) build/merged/core.spice benches/noise.sp | $(VENV_READY)
	signoff sim signoff/ronask.toml noise --corner tt || test -s $@

$(CHECK_RUN)/off/wave.txt: $(DESIGN) benches/extra/noisecheck.sp ronask/noisecheck.py | $(VENV_READY)
	signoff sim signoff/extra/noisecheck.toml noisecheck --corner tt || test -s $@

CHAIN_RUN := build/signoff/figures.chain1/spec/chain/tt_amp_mv_100.0_index_pct_1.0
AMPLITUDE_RUN := build/signoff/figures.chain5/spec/chain
MODEL_RUN := build/signoff/figures.model/spec/model/tt

$(CHAIN_RUN)/wave.txt: $(DESIGN) build/merged/core.spice benches/chain.sp | $(VENV_READY)
	signoff sim signoff/ronask.toml chain --corner tt --samples 0 --at amp_mv=100 --at index_pct=1 -j 2 --out build/signoff/figures.chain1 || test -s $@

$(AMPLITUDE_RUN)/tt_amp_mv_400.0_index_pct_5.0/wave.txt: $(DESIGN) build/merged/core.spice benches/chain.sp | $(VENV_READY)
	signoff sim signoff/ronask.toml chain --corner tt --samples 0 --at amp_mv=100,200,300,400 --at index_pct=5 -j 4 --out build/signoff/figures.chain5

$(MODEL_RUN)/chain/model_wave.txt: $(DESIGN) build/merged/core.spice $(wildcard benches/model/*.sp) ronask/fit.py ronask/model.py | $(VENV_READY)
	signoff sim signoff/ronask.toml model --corner tt --samples 0 --out build/signoff/figures.model || test -s $@

figures: netlist $(VENV_READY) $(NOISE_RUN)/back_density.txt $(CHECK_RUN)/off/wave.txt $(CHAIN_RUN)/wave.txt \
	  $(AMPLITUDE_RUN)/tt_amp_mv_400.0_index_pct_5.0/wave.txt $(MODEL_RUN)/chain/model_wave.txt
	$(PYTHON) -m ronask.figures --noise $(NOISE_RUN) --check $(CHECK_RUN) --chain $(CHAIN_RUN) \
	  --amplitudes $(AMPLITUDE_RUN) --model $(MODEL_RUN)

clean:
	rm -rf build

# Core layout, drawn by Magic from the kit's generators, and the schematic that LVS compares
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-picture
layout: build/layout/core.gds build/lvs/core.spice

check: layout

build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null
	@test -s $@ && test -s build/layout/core.spice

build/lvs/core.spice: build/xschem/rect.spice build/xschem/peakdet.spice spice/core.spice
	@mkdir -p build/lvs
	cat $^ > $@

# Picture of the drawn core, kept in doc/. The script needs a Python with the klayout module.
PYTHON_EXE ?= $(PYTHON)

layout-picture: build/layout/core.gds
	$(PYTHON_EXE) layout/picture.py $< doc/core_layout.png

# Core netlist for the chain: signoff's extraction, with each device's parallel fingers merged
.PHONY: extracted
extracted: build/merged/core.spice

build/merged/core.spice: build/layout/core.gds build/lvs/core.spice ronask/fingers.py | $(VENV_READY)
	signoff extract signoff/core.toml core
	@mkdir -p build/merged
	$(PYTHON) -m ronask.fingers build/extracted/core.spice $@

check: extracted
