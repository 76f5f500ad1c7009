# ---------------------------------------------------------------------------------------------
# Makefile: cell views, tests and sign-off of vosum
# ---------------------------------------------------------------------------------------------
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it names the folder that holds the ihp-sg13g2 kit)
endif
export PDK_ROOT
ifndef FLOW_HOME
$(error FLOW_HOME is not set: it names the OpenROAD flow whose ihp-sg13g2 platform holds the extraction rules)
endif
export PDK := ihp-sg13g2
PY := .venv/bin/python
CELLS := BIAS TAP FILL FA_CSINK_X1 FA_CSRC_X1 FA_CPL_X1

.PHONY: all venv gds char lib verilog datasheets views reports place sizing test pytest block block-report block-extract rca8-kit rca8-kit-report signoff signoff-block ripple ripple-report pending clean $(CELLS)

# the Liberty, Verilog and datasheet writers never draw a cell, so they are not a cell build's source
PACKAGE := $(filter-out vosum/views/liberty.py vosum/views/verilog.py vosum/views/datasheet.py,$(wildcard vosum/*.py vosum/views/*.py))

all: venv gds lib verilog datasheets

.venv/done: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --no-cache-dir -q -e .
	touch $@

venv: .venv/done

# one build of a cell writes its GDS, its LEF and the built cell that pytest reads, all in
# build/; a cell is rebuilt only when its own sources or the package change
.SECONDEXPANSION:
build/cells/%.pickle: cells/$$*/$$*.py cells/$$*/$$*.cdl $(PACKAGE) .venv/done
	$(PY) -m vosum.build $*

$(CELLS): %: build/cells/%.pickle

gds: $(CELLS:%=build/cells/%.pickle)

# characterisation of the cells on the netlists that signoff extracts, one run for every cell
# and corner, then the Liberty of each corner and the Verilog models with the typical delays
CORNERS := typ_1p20V_25C slow_1p08V_125C
CHARACTERISED := BIAS TAP FILL FA_CSINK_X1 FA_CSRC_X1 FA_CPL_X1
EXTRACTED := BIAS FA_CSINK_X1 FA_CSRC_X1 FA_CPL_X1

build/extracted/%.spice: build/cells/%.pickle
	signoff extract signoff/vosum.toml $*

build/char/done: $(EXTRACTED:%=build/extracted/%.spice) $(wildcard vosum/char/*.py) signoff/vosum.limits.toml
	$(PY) -m vosum.char.run $(CHARACTERISED)
	touch $@

char: build/char/done

build/lib/vosum_%.lib: build/char/done vosum/views/liberty.py
	$(PY) -m vosum.views.liberty $* $(CHARACTERISED:%=build/char/$*/%.json) --out $@

lib: $(CORNERS:%=build/lib/vosum_%.lib)

verilog: lib
	$(PY) -m vosum.views.verilog $(CELLS) --lib build/lib/vosum_typ_1p20V_25C.lib --out build/verilog

# datasheets from the committed CDL, LEF and Liberty and the kit's LEF and Liberty, each with a
# picture of its layout from build/gds/
datasheets: gds
	$(PY) -m vosum.views.datasheet $(CELLS) --out build/datasheets

# the committed views are copies of build/; signoff's rebuilt check compares the two
views: gds lib verilog
	for cell in $(CELLS); do cp build/lef/cells/$$cell.lef cells/$$cell/$$cell.lef; done
	for cell in $(CELLS); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done
	cp build/lef/vosum_site.lef lef/vosum_site.lef
	mkdir -p lib
	for corner in $(CORNERS); do cp build/lib/vosum_$$corner.lib lib/vosum_$$corner.lib; done
	# the datasheets read the committed views, so they are written again after the copies
	$(PY) -m vosum.views.datasheet $(CELLS) --out build/datasheets
	for cell in $(CELLS); do cp build/datasheets/$$cell.md cells/$$cell/$$cell.md; done

reports: gds
	$(PY) -m vosum.cases report

ADDERS := FA_CSINK_X1 FA_CSRC_X1 FA_CPL_X1

# room between an adder's device groups: outside CI, a few minutes each on 8 cores, one
# worker per core the process may use
place: $(ADDERS:%=place-%)

place-%: venv
	$(PY) -m vosum.place $* --write

# sizing grid of an adder on its extracted wiring: outside CI, about 8 minutes each on 8 cores
sizing: $(ADDERS:%=sizing-%)

sizing-%: gds
	signoff extract signoff/vosum.toml $*
	$(PY) -m vosum.sizing $*

# rca8_all placed and routed by OpenROAD from the cells in build/, one Tcl file per step; each
# step's log and wall time stay in build/block/
BLOCK := build/block
FLOW := blocks/rca8/flow
BLOCK_LEFS := $(CELLS:%=$(CURDIR)/build/lef/cells/%.lef)
BLOCK_ENV := BLOCK=$(CURDIR)/$(BLOCK) FLOW=$(CURDIR)/$(FLOW) \
	TECH_LEF=$(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef \
	SITE_LEF=$(CURDIR)/build/lef/vosum_site.lef CELL_LEFS="$(BLOCK_LEFS)" \
	RCX_RULES=$(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
# folder, step name, command: the command's output goes to the step's log in the folder, its
# seconds to STEP.seconds
timed_in = @start=$$(date +%s.%N); $(3) > $(1)/$(2).log 2>&1 || { tail -20 $(1)/$(2).log; \
	echo "$(2) failed: see $(1)/$(2).log"; exit 1; }; \
	echo "$$start $$(date +%s.%N)" | awk '{ printf "%.1f\n", $$2 - $$1 }' > $(1)/$(2).seconds; \
	echo "$(2): $$(cat $(1)/$(2).seconds) s"
timed = $(call timed_in,$(BLOCK),$(1),$(2))
# step name, command: the command's output stays on the console and its wall time follows it
clocked = @start=$$(date +%s.%N); $(2) || exit 1; \
	echo "$$start $$(date +%s.%N)" | awk '{ printf "$(1): %.1f s\n", $$2 - $$1 }'
OPENROAD = $(BLOCK_ENV) openroad -no_init -threads $$(nproc) -exit $(FLOW)

block: gds
	mkdir -p $(BLOCK)
	$(PY) blocks/rca8/rca8.py --lef build/lef/cells --out $(BLOCK)
	$(call timed,1_floorplan,$(OPENROAD)/1_floorplan.tcl)
	$(call timed,2_pdn,$(OPENROAD)/2_pdn.tcl)
	$(call timed,3_route,$(OPENROAD)/3_route.tcl)
	$(call timed,4_finish,$(OPENROAD)/4_finish.tcl)
	$(call timed,5_merge,$(PY) blocks/rca8/merge.py $(BLOCK)/6_final.def $(BLOCK)/6_final.gds \
		--lef $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef \
		build/lef/vosum_site.lef $(BLOCK_LEFS) --gds $(CELLS:%=build/gds/%.gds))
	$(PY) blocks/rca8/placed.py $(BLOCK)/6_final.def --lef build/lef/cells
	$(PY) blocks/rca8/report.py $(BLOCK)

# the block's report names its run and its step times, so only this target copies it into
# reports/, never views
block-report: block
	cp $(BLOCK)/rca8_block.md reports/rca8_block.md

# rca8_kit, the same 8-bit ripple chain of the kit's standard cells, for comparison only:
# outside CI. Yosys maps it, OpenROAD places and routes it on the kit's CoreSite as the kit's
# platform does, KLayout merges it with the kit's GDS, signoff extracts it, and the ripple bench of
# rca8_all runs on it at the library's corners; all into build/kit/ and signoff's own folders.
KIT := build/kit
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KIT_ENV := BLOCK=$(CURDIR)/$(KIT) FLOW=$(CURDIR)/blocks/rca8_kit/flow \
	PLATFORM=$(FLOW_HOME)/platforms/ihp-sg13g2 TECH_LEF=$(KIT_CELLS)/lef/sg13g2_tech.lef \
	CELL_LEF=$(KIT_CELLS)/lef/sg13g2_stdcell.lef CELL_CDL=$(KIT_CELLS)/cdl/sg13g2_stdcell.cdl
KIT_OPENROAD = $(KIT_ENV) openroad -no_init -threads 2 -exit blocks/rca8_kit/flow
KIT_SIM := build/signoff/rca8_kit.sim.ripple/spec/ripple
# the ripple bench at one corner, and a copy of its deck and log, since each run of signoff sim
# empties the folder of the one before
define kit_ripple
	$(call timed_in,$(KIT),9_ripple_$(1),signoff sim signoff/rca8_kit.toml ripple --corner $(1))
	mkdir -p $(KIT)/ripple/$(1)
	cp $(KIT_SIM)/$(1)/run.sp $(KIT_SIM)/$(1)/run.log $(KIT)/ripple/$(1)/

endef

rca8-kit: venv
	rm -rf $(KIT)
	mkdir -p $(KIT)
	$(call timed_in,$(KIT),0_synth,KIT_BUILD=$(CURDIR)/$(KIT) KIT_SOURCE=$(CURDIR)/blocks/rca8_kit \
		yosys -c blocks/rca8_kit/synth.tcl)
	$(call timed_in,$(KIT),1_floorplan,$(KIT_OPENROAD)/1_floorplan.tcl)
	$(call timed_in,$(KIT),2_pdn,$(KIT_OPENROAD)/2_pdn.tcl)
	$(call timed_in,$(KIT),3_place,$(KIT_OPENROAD)/3_place.tcl)
	$(call timed_in,$(KIT),4_route,$(KIT_OPENROAD)/4_route.tcl)
	$(call timed_in,$(KIT),5_finish,$(KIT_OPENROAD)/5_finish.tcl)
	$(call timed_in,$(KIT),6_merge,$(PY) blocks/rca8/merge.py $(KIT)/6_final.def $(KIT)/rca8_kit.gds \
		--top rca8_kit --lef $(KIT_CELLS)/lef/sg13g2_tech.lef $(KIT_CELLS)/lef/sg13g2_stdcell.lef \
		--gds $(KIT_CELLS)/gds/sg13g2_stdcell.gds)
	$(call timed_in,$(KIT),7_extract,signoff extract signoff/rca8_kit.toml rca8_kit)
	$(call timed_in,$(KIT),8_deck,$(PY) blocks/rca8_kit/kit_ripple.py deck $(KIT)/rca8_kit.cdl \
		$(KIT)/rca8_kit_ripple.sp)
	$(foreach corner,$(CORNERS),$(call kit_ripple,$(corner)))
	$(PY) blocks/rca8_kit/kit_ripple.py csv $(KIT)/rca8_kit.cdl $(KIT)/ripple $(KIT)/rca8_kit_ripple.csv \
		--corners $(CORNERS)

# the delay table names its run, so only this target copies it into reports/
rca8-kit-report: rca8-kit
	cp $(KIT)/rca8_kit_ripple.csv reports/rca8_kit_ripple.csv

# the routed block's extraction, which pytest's second readings and the ripple comparison read;
# it and ripple never build the block again, since the comparison must read the layout that signoff ran
block-extract:
	$(call clocked,block extraction,signoff extract signoff/rca8.toml rca8_all)

pytest: gds block block-extract
	$(PY) -m pytest -q tests

signoff: gds block
	signoff run signoff/vosum.toml

# the routed block's own sign-off: drc, lvs, extraction and the ripple bench at every corner
signoff-block: block
	$(call clocked,signoff run rca8.toml,signoff run signoff/rca8.toml)

# the bench's delays beside OpenSTA's on the committed Liberty, with the routed nets' capacitance
# from the netlist that signoff extracts and the bench simulates
ripple: block-extract
	$(call clocked,ripple SPEF,$(PY) blocks/rca8/spef.py build/extracted/rca8_all.spice --out $(BLOCK)/rca8_all.spef)
	$(call clocked,ripple OpenSTA and report,$(PY) blocks/rca8/ripple.py --block $(BLOCK) \
		--spef $(BLOCK)/rca8_all.spef --rcx $(BLOCK)/6_final.spef)

# the comparison's report names its run, so only this target copies it into reports/
ripple-report: ripple
	cp $(BLOCK)/rca8_ripple.md reports/rca8_ripple.md

pending:
	@echo "== signoff/pending: open items"
	@grep -vE '^\s*(#|$$)' signoff/pending

test: block signoff signoff-block ripple pytest pending

clean:
	rm -rf build
