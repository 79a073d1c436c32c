# Folsa build

CELLS     := folsa_inv_1 folsa_buf_2 folsa_conb_1 folsa_tap_1 folsa_fill_1 folsa_dfbbp_tg_1
RULES     := tech/sky130A.rules
ROW       := tech/row7t.template
SITE      := folsa7t
FOLSA     := build/cmake/folsa
JOBS      ?= $(shell nproc)
SIGNOFF   := signoff/folsa.toml
CORNERS   := $(shell awk '!/^\#/ && NF {print $$1}' tech/corners)
TYPICAL   := $(firstword $(CORNERS))

VIEWS     := $(foreach c,$(CELLS),build/gds/$(c).gds build/mag/$(c).mag build/lef/$(c).lef build/dump/$(c).txt)
EXTRACTED := $(foreach c,$(CELLS),build/extracted/$(c).spice)
LIBS      := $(foreach k,$(CORNERS),$(foreach c,$(CELLS),build/lib/$(k)/$(c).lib))
MERGED    := $(foreach k,$(CORNERS),build/lib/folsa_$(k).lib)
MODELS    := $(foreach c,$(CELLS),build/verilog/$(c).v)

.PHONY: all views views8t compiler check-cells ctest rules-test extract lib verilog char copies \
	signoff-extract signoff signoff8t platform block test clean
.DELETE_ON_ERROR:

all: views char

# compiler
compiler: $(FOLSA)
$(FOLSA): CMakeLists.txt $(shell find src -name '*.cpp' -o -name '*.h')
	cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build build/cmake -j $(JOBS)

# views of each cell, remade only when that cell's sources change
views: $(VIEWS) build/lef/$(SITE).lef
build/gds/%.gds build/mag/%.mag build/lef/%.lef build/dump/%.txt &: cells/%.sym cells/%.cdl $(RULES) $(ROW) $(FOLSA)
	$(FOLSA) gen --rules $(RULES) --template $(ROW) --out build cells/$*.sym
build/lef/$(SITE).lef: $(ROW) $(FOLSA) | $(VIEWS)

# the same sources on the 2.72 um row
views8t: $(FOLSA)
	$(FOLSA) gen --rules $(RULES) --template tech/row8t.template --out build/row8t $(addprefix cells/,$(addsuffix .sym,$(CELLS)))

ctest: views views8t char block
	ctest --test-dir build/cmake --output-on-failure -j $(JOBS)

# each rule table entry against Magic's DRC, one line a rule
rules-test: $(FOLSA)
	python3 tests/rules/rule_drc.py --folsa $(FOLSA) --rules $(RULES) --template $(ROW) \
		--cases tests/cases/rules --tap cells/folsa_tap_1.sym --pending signoff/pending --work build/rules

# netlists that signoff simulates, one cell at a time
extract: $(EXTRACTED)
signoff-extract: extract
build/extracted/%.spice: build/gds/%.gds cells/%.cdl
	signoff extract $(SIGNOFF) $*

# Liberty per cell and corner. A change to a cell's netlist or .char
# recharacterises that cell alone; a change to the corners, index tables
# or the compiler recharacterises every cell.
stale = $(if $(filter-out build/extracted/% cells/%,$(1)),$(CELLS),$(sort $(basename $(notdir $(1)))))
lib: $(LIBS) $(MERGED)
$(LIBS) &: $(EXTRACTED) $(foreach c,$(CELLS),cells/$(c).char) tech/corners tech/char.tables $(FOLSA)
	$(FOLSA) char --jobs $(JOBS) $(call stale,$?)
	touch $(LIBS)

# one merged library a corner for Yosys and OpenROAD
build/lib/folsa_%.lib: $(foreach c,$(CELLS),build/lib/%/$(c).lib) $(FOLSA)
	$(FOLSA) merge --out $@ $(filter %.lib,$^)

# Verilog models with specify from the typical Liberty
verilog: $(MODELS)
build/verilog/%.v: build/lib/$(TYPICAL)/%.lib $(FOLSA)
	$(FOLSA) verilog --lib $< --out build/verilog

char: lib verilog

# committed copies of the small views
copies: views char
	mkdir -p lef verilog $(addprefix lib/,$(CORNERS))
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/
	$(foreach k,$(CORNERS),cp build/lib/$(k)/*.lib lib/$(k)/;)

# platform files for OpenROAD-flow-scripts: our merged LEF beside copies of
# the kit's technology LEF and the flow's stream-out and extraction files
require   = $(if $($(1)),,$(error $(1) is not set; it names $(2)))
KIT_TLEF  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
FLOW_KIT  := $(FLOW_HOME)/platforms/sky130hd
PLATFORM_FILES := build/platform/sky130A.tlef build/platform/folsa.lef build/platform/folsa.lyt \
	build/platform/rcx_patterns.rules
platform: $(PLATFORM_FILES)
build/platform/sky130A.tlef: $(KIT_TLEF)
	$(call require,PDK_ROOT,the folder that holds the sky130A kit)
	@mkdir -p $(@D)
	cp $< $@
build/platform/folsa.lyt: $(FLOW_KIT)/sky130hd.lyt
	$(call require,FLOW_HOME,OpenROAD-flow-scripts' flow folder)
	@mkdir -p $(@D)
	sed 's/sky130hd\.lyp/folsa.lyp/' $< > $@
	cp $(FLOW_KIT)/sky130hd.lyp build/platform/folsa.lyp
build/platform/rcx_patterns.rules: $(FLOW_KIT)/rcx_patterns.rules
	@mkdir -p $(@D)
	cp $< $@
build/platform/folsa.lef: build/lef/$(SITE).lef $(foreach c,$(CELLS),build/lef/$(c).lef)
	@mkdir -p $(@D)
	scripts/merge_lef $^ > $@

# the first routed block, from the central cells
BLOCK      := shift16_noload
BLOCK_CASE := tests/cases/$(BLOCK)
BLOCK_WORK := build/block/work
BLOCK_RESULTS := $(BLOCK_WORK)/results/folsa/$(BLOCK)/base
ORFS = $(MAKE) --no-print-directory -C $(BLOCK_WORK) -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/$(BLOCK_CASE)/config.mk PLATFORM_DIR=$(CURDIR)/flow \
	WORK_HOME=$(CURDIR)/$(BLOCK_WORK) NUM_CORES=$(JOBS)

BLOCK_OUT  := $(addprefix build/block/,6_final.odb 6_final.gds 6_final.def timing.log)
block: $(BLOCK_OUT)
$(BLOCK_OUT) &: $(PLATFORM_FILES) $(VIEWS) $(MERGED) \
		$(wildcard $(BLOCK_CASE)/*) $(wildcard flow/*)
	$(call require,FLOW_HOME,OpenROAD-flow-scripts' flow folder)
	rm -rf $(BLOCK_WORK)
	mkdir -p $(BLOCK_WORK)
	$(ORFS) synth floorplan place cts route finish
	cp $(addprefix $(BLOCK_RESULTS)/6_final.,odb gds def) build/block/
	RESULTS=$(BLOCK_RESULTS) TT_LIB=build/lib/folsa_$(TYPICAL).lib \
		SS_LIB=build/lib/folsa_$(lastword $(CORNERS)).lib \
		openroad -exit -no_init flow/report_corners.tcl > build/block/timing.log
	cat build/block/timing.log

signoff8t: views8t
	signoff run $(SIGNOFF) -D layout=build/row8t -D lef=build/row8t/lef -D site=folsa8t --only drc,lvs,abutment,lef

signoff: views char
	signoff run $(SIGNOFF)

# each stage prints its duration
test:
	@scripts/stage "compiler" $(MAKE) --no-print-directory compiler
	@scripts/stage "views" $(MAKE) --no-print-directory views views8t
	@scripts/stage "signoff extract" $(MAKE) --no-print-directory extract
	@scripts/stage "characterisation" $(MAKE) --no-print-directory char
	@scripts/stage "block" $(MAKE) --no-print-directory block
	@scripts/stage "unit, layout and model tests" $(MAKE) --no-print-directory ctest
	@scripts/stage "rule tests" $(MAKE) --no-print-directory rules-test
	@scripts/stage "signoff, 2.72 um row" $(MAKE) --no-print-directory signoff8t
	@scripts/stage "signoff run" $(MAKE) --no-print-directory signoff

clean:
	rm -rf build
