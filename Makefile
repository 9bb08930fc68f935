# ----------------------------------------------------------------------
# Makefile    Build, test and sign off the GLEAN library
# ----------------------------------------------------------------------

PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

# ----------------------------------------------------------------------
# Cells drawn so far
# ----------------------------------------------------------------------
DRAWN := glean_fill_1 glean_decap_4 glean_tiehl glean_xor2_1 glean_fa_1

TEMPLATE      := build/template.json
GDS           := $(DRAWN:%=build/gds/%.gds)
LEF           := $(DRAWN:%=build/lef/%.lef)
DESCRIPTIONS  := $(DRAWN:%=cells/%.toml)
EXTRACTED     := $(DRAWN:%=build/extracted/%.spice)
VERILOG       := $(DRAWN:%=build/verilog/%.v)
LIBS           = $(CORNERS:%=build/lib/%/glean.lib)
LIBRARY       := glean/__init__.py glean/cell.py glean/primitives.py glean/place.py \
                 glean/subgates.py glean/generate.py $(wildcard glean/route/*.py)
CHARACTERISER := glean/characterise.py glean/decks.py glean/tables.py glean/liberty.py \
                 glean/kitlib.py glean/spice.py glean/describe.py signoff/glean.limits.toml

# the kit and platform files that the template reads, so that a changed or missing one
# rebuilds or fails
KIT_FILES := $(shell $(PYTHON) -m glean.template --inputs --pdk-root "$(PDK_ROOT)" \
                                   --flow-home "$(FLOW_HOME)")
ifeq ($(KIT_FILES),)
$(error cannot list the kit files that glean/template.py reads)
endif

# the corners of the locked limits, and the kit's Liberty of each, whose grid the tables take
CORNERS := $(shell $(PYTHON) -m glean.characterise --limits signoff/glean.limits.toml --corners)
ifeq ($(CORNERS),)
$(error cannot read the corners of signoff/glean.limits.toml)
endif
KIT_LIBS := $(CORNERS:%=$(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_%.lib)

.PHONY: all measure views unit probes pending signoff test clean FORCE
.DELETE_ON_ERROR:

all: $(GDS) $(LEF) $(LIBS) $(VERILOG) measure

# ----------------------------------------------------------------------
# Template, layout and abstract
# ----------------------------------------------------------------------
# the PDK root and flow of the last template, rewritten only when they change
build/pdk_root: FORCE
	@mkdir -p build
	@echo "$(PDK_ROOT) $(FLOW_HOME)" | cmp -s - $@ || echo "$(PDK_ROOT) $(FLOW_HOME)" > $@

$(TEMPLATE): glean/template.py glean/platform.py build/pdk_root $(KIT_FILES)
	$(PYTHON) -m glean.template --out $@

build/gds/%.gds: cells/%.py $(LIBRARY) $(TEMPLATE)
	$(PYTHON) -m glean.generate cells/$*.py $@

build/lef/%.lef: build/gds/%.gds cells/%.spice cells/%.toml glean/lef.py glean/describe.py $(TEMPLATE)
	$(PYTHON) -m glean.lef $< cells/$*.spice cells/$*.toml $@

# cell Metal2 costs the block router tracks, so each cell's is printed with its area
measure: $(GDS) glean/measure.py
	$(PYTHON) -m glean.measure $(GDS)

# ----------------------------------------------------------------------
# Extraction, characterisation and behaviour
# ----------------------------------------------------------------------
build/extracted/%.spice: build/gds/%.gds build/lef/%.lef cells/%.spice signoff/glean.toml
	signoff extract signoff/glean.toml $*

# every cell at every corner in one pool of single-threaded ngspice runs
$(LIBS) &: $(EXTRACTED) $(LEF) $(DESCRIPTIONS) $(CHARACTERISER) $(KIT_LIBS)
	$(PYTHON) -m glean.characterise --limits signoff/glean.limits.toml $(DESCRIPTIONS)

$(VERILOG) &: build/lib/typ_1p20V_25C/glean.lib $(DESCRIPTIONS) glean/verilog.py glean/describe.py \
              glean/kitlib.py
	$(PYTHON) -m glean.verilog build/lib/typ_1p20V_25C/glean.lib build/verilog $(DESCRIPTIONS)

# committed views are refreshed only on request, so that the rebuilt
# check compares them with a fresh build
views: all
	cp $(LEF) lef/
	$(foreach corner,$(CORNERS),mkdir -p lib/$(corner) && cp build/lib/$(corner)/glean.lib lib/$(corner)/;)
	cp $(VERILOG) verilog/

# ----------------------------------------------------------------------
# Test cases, drawn and extracted like cells
# ----------------------------------------------------------------------
CASES     := gdi_xor2 xor4t_out fa_design2
CASES_GDS := $(CASES:%=build/cases/gds/%.gds)
CASES_LEF := $(CASES:%=build/cases/lef/%.lef)

.PHONY: cases

build/cases/gds/%.gds: tests/cases/%.py $(LIBRARY) $(TEMPLATE)
	$(PYTHON) -m glean.generate tests/cases/$*.py $@

# signoff's drc and lvs read a row cell's LEF, so the cases get one too
build/cases/lef/%.lef: build/cases/gds/%.gds tests/cases/%.spice tests/cases/%.toml \
                       glean/lef.py glean/describe.py $(TEMPLATE)
	$(PYTHON) -m glean.lef $< tests/cases/$*.spice tests/cases/$*.toml $@

cases: $(CASES_GDS) $(CASES_LEF)
	signoff extract signoff/cases.toml
	signoff run signoff/cases.toml --only drc,lvs

# ----------------------------------------------------------------------
# Library-QA checks
# ----------------------------------------------------------------------
QA       := build/qa
TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
KIT_GDS  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2

.PHONY: qa qa-tracks qa-phases qa-rails qa-kit

# on-grid access on the technology LEF's tracks, from each cell's GDS
qa-tracks: $(GDS) $(TEMPLATE)
	@mkdir -p $(QA)
	$(PYTHON) -m glean.qa.tracks --template $(TEMPLATE) --tech-lef $(TECH_LEF) \
	    --report $(QA)/tracks_glean.md $(GDS)

# OpenROAD's pin access at every phase and orientation of the platform's tracks
qa-phases: $(LEF)
	@mkdir -p $(QA)
	$(PYTHON) -m glean.qa.phases --flow-home $(FLOW_HOME) --run-dir $(QA)/phases \
	    --report $(QA)/phases_glean.md $(LEF)

# rails of the template's width and centre, and cell Metal2 clear of rule T9's band
qa-rails: $(GDS) $(TEMPLATE)
	@mkdir -p $(QA)
	$(PYTHON) -m glean.qa.rails --template $(TEMPLATE) --report $(QA)/rails_glean.md $(GDS)

qa: qa-tracks qa-phases qa-rails
	$(PYTHON) -m glean.qa.report --kind glean --title "Library-QA checks of the GLEAN cells" \
	    --out reports/qa_glean.md $(QA)/tracks_glean.md $(QA)/phases_glean.md \
	    $(QA)/rails_glean.md

# the kit's cells and the platform's files, reported and not gated
qa-kit: $(TEMPLATE)
	@mkdir -p $(QA)
	$(PYTHON) -m glean.qa.tracks --template $(TEMPLATE) --tech-lef $(TECH_LEF) \
	    --kit $(KIT_GDS) --platform-tracks $(PLATFORM)/make_tracks.tcl \
	    --report $(QA)/tracks_kit.md
	$(PYTHON) -m glean.qa.rails --template $(TEMPLATE) --kit $(KIT_GDS) \
	    --report $(QA)/rails_kit.md
	$(PYTHON) -m glean.qa.report --kind kit \
	    --title "Library-QA findings on sg13g2_stdcell and the flow platform" \
	    --out reports/qa_kit.md $(QA)/tracks_kit.md $(QA)/rails_kit.md

# ----------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------
CORES         ?= $(shell nproc)
FILL          := $(shell sed -n 's/^export FILL_CELLS *= *//p' block/config.mk)
BLOCK_SOURCES := block/config.mk block/constraint.sdc block/dont_touch.tcl block/under_stripe.tcl
BLOCK_FINAL   := build/block/results/ihp-sg13g2/glean_block/base/6_final.odb
BLOCK_VIEWS   := $(GDS) $(LEF) build/lib/typ_1p20V_25C/glean.lib
BLOCK_REPORT  := glean/block.py glean/block_facts.py glean/openroad.py

.PHONY: block block-kit

# the OpenROAD flow scripts on the platform's files as shipped, with GLEAN's views added
$(BLOCK_FINAL): block/glean_block.v $(BLOCK_SOURCES) $(BLOCK_VIEWS) glean/flow.py
	$(PYTHON) -m glean.flow --flow-home $(FLOW_HOME) --config block/config.mk \
	    --work build/block --cores $(CORES)

block: $(BLOCK_FINAL) $(BLOCK_REPORT)
	$(if $(FILL),,$(error cannot read FILL_CELLS from block/config.mk))
	$(PYTHON) -m glean.block report --work build/block --nickname glean_block \
	    --flow-home $(FLOW_HOME) --command "make block" --cells $(DRAWN) --fill $(FILL) \
	    --kit reports/block_kit.toml --out reports/block.md

# the same block of kit cells, run on request and not by CI
block-kit: block/kit_block.v $(BLOCK_SOURCES) $(BLOCK_VIEWS) glean/flow.py $(BLOCK_REPORT)
	$(PYTHON) -m glean.flow --flow-home $(FLOW_HOME) --config block/config.mk \
	    --work build/block-kit --cores $(CORES) --set BLOCK_VARIANT=kit
	$(PYTHON) -m glean.block summary --work build/block-kit --nickname kit_block \
	    --flow-home $(FLOW_HOME) --command "make block-kit" --out reports/block_kit.toml

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------
# some tests read the routed block's databases
unit: block
	$(PYTHON) -m pytest -q tests

# the power grid probe runs OpenROAD on the adder's abstract as just built
probes: build/lef/glean_fa_1.lef $(TEMPLATE)
	$(PYTHON) probes/xor_diffusion_input.py
	$(PYTHON) probes/fa_inputs.py
	$(PYTHON) probes/power_grid_rails.py

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$' | sed 's/^/  /'

signoff: all block
	signoff run signoff/glean.toml

test: all block unit probes cases qa qa-kit pending signoff

clean:
	rm -rf build
