PYTHON ?= python3
BUILD := build
SOURCES := $(shell find batten_tiles -name '*.py' -o -name '*.toml') pyproject.toml

.PHONY: all install check test modelcheck mismatch mismatch-mos mismatch-resistor switch sizing por-sizing characterise mc500 datasheet lock clean

all: $(BUILD)/cells.txt $(BUILD)/lef/tap_mdac.lef $(BUILD)/veriloga/tap_mdac.osdi

# the package runs from this folder, so only its requirements are installed
REQUIREMENTS = $(PYTHON) -c "import tomllib; p = tomllib.load(open('pyproject.toml', 'rb'))['project']; \
	print(' '.join(repr(r) for r in p['dependencies'] + p['optional-dependencies']['test']))"

$(BUILD)/.installed: pyproject.toml
	eval $(PYTHON) -m pip install --quiet --root-user-action=ignore $$($(REQUIREMENTS))
	@mkdir -p $(BUILD) && touch $@

$(BUILD)/cells.txt: $(BUILD)/.installed $(SOURCES)
	$(PYTHON) -m batten_tiles.build $(BUILD)

$(BUILD)/lef/tap_mdac.lef: $(BUILD)/cells.txt
	$(PYTHON) -m batten_tiles.views.lef $(BUILD)/gds/tap_mdac.gds $@

# OpenVAF compiles for the building machine's own processor unless told otherwise
$(BUILD)/veriloga/%.osdi: veriloga/%.va
	@mkdir -p $(@D)
	openvaf --target_cpu generic -o $@ $<

# common centroids and closed guard rings of every built cell that declares an array or a ring
check: all
	$(PYTHON) -m batten_tiles.check --declared $(BUILD)/declared.txt $$(sed 's|^\([^ ]*\) .*|$(BUILD)/gds/\1.gds|' $(BUILD)/declared.txt)

test: check
	$(PYTHON) -m pytest -q
	signoff run signoff/tap_mdac.toml
	$(MAKE) modelcheck
	$(PYTHON) -m batten_tiles.mdac.montecarlo $(BUILD)/signoff/tap_mdac/spec/codes --samples 40
	signoff run signoff/tile_por.toml
	$(PYTHON) -m batten_tiles.por.montecarlo $(BUILD)/signoff/tile_por/spec/ramp --samples 40
	@echo "open items, signoff/pending:"
	@cat signoff/pending

# the Verilog-A model against the extracted multiplier at every code, both signs and three weight pairs
modelcheck: all
	signoff extract signoff/tap_mdac.toml tap_mdac
	$(PYTHON) -m batten_tiles.views.modelcheck build/extracted/tap_mdac.spice $(BUILD)/veriloga/tap_mdac.osdi

# pair mismatch of the thick-oxide devices and of res_xhigh_po, run outside CI; rewrites
# batten_tiles/mismatch.toml and batten_tiles/resistor_mismatch.toml
MISMATCH_JOBS ?= 6

mismatch: mismatch-mos mismatch-resistor

mismatch-mos mismatch-resistor: $(BUILD)/.installed
	$(PYTHON) -m batten_tiles.mismatch $(@:mismatch-%=%) $(BUILD)/mismatch --jobs $(MISMATCH_JOBS)

# conduction of the steering switch at the compliance point, run outside CI; rewrites batten_tiles/mdac/switch.toml
switch: $(BUILD)/.installed
	$(PYTHON) -m batten_tiles.mdac.switch

# the multiplier's unit, switches and logic from both; rewrites batten_tiles/mdac/sizes.toml
sizing: $(BUILD)/.installed
	$(PYTHON) -m batten_tiles.mdac.sizing

# the power-on reset's devices, PTAT resistor and divider from the mismatch fit and a run of the reference at
# every corner and temperature, run outside CI; rewrites batten_tiles/por/sizes.toml
por-sizing: $(BUILD)/.installed
	$(PYTHON) -m batten_tiles.por.sizing

# every bench of the extracted multiplier at every point, over the 40 samples, and the two studies,
# run outside CI; each run is a target of its own, so an interrupted part resumes. A samples target
# runs its 40 samples on CHARACTERISE_JOBS cores, so run that part without -j
CHARACTERISE = $(PYTHON) -m batten_tiles.mdac.characterise
CHARACTERISE_JOBS ?= 1
export CHARACTERISE_JOBS

characterise: characterise-corners characterise-samples characterise-studies
	$(CHARACTERISE) tables
	$(PYTHON) -m batten_tiles.views.datasheet

characterise-%: all
	$(MAKE) $$($(CHARACTERISE) targets $*)

$(BUILD)/characterise/%.done:
	$(CHARACTERISE) run $*

# the sizing held to 500 Monte Carlo samples of the extracted multiplier, run outside CI
mc500: all
	signoff sim signoff/tap_mdac.toml codes --corner tt --samples 500 -j $(CHARACTERISE_JOBS)
	$(PYTHON) -m batten_tiles.mdac.montecarlo $(BUILD)/signoff/tap_mdac.sim.codes/spec/codes --samples 500
	$(CHARACTERISE) mc500 $(BUILD)/signoff/tap_mdac.sim.codes/spec/codes

# the tap multiplier's datasheet and its plots from the tables committed in doc/datasheets/tap_mdac/
datasheet: $(BUILD)/.installed
	$(PYTHON) -m batten_tiles.views.datasheet

# copies the locked limits into signoff/; the project's pending list is its own narrowed copy
lock:
	@test -d "$(LOCK)/signoff" || { echo "make lock LOCK=<lock folder holding signoff/>" >&2; exit 1; }
	rsync -rl --exclude pending $(LOCK)/signoff/ signoff/

clean:
	rm -rf $(BUILD)
