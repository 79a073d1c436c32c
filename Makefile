# Folsa build

CELLS     := folsa_inv_1 folsa_buf_2 folsa_conb_1 folsa_tap_1 folsa_fill_1
RULES     := tech/sky130A.rules
ROW       := tech/row7t.template
SITE      := folsa7t
FOLSA     := build/cmake/folsa
JOBS      ?= $(shell nproc)
SIGNOFF   := signoff/folsa.toml

VIEWS     := $(foreach c,$(CELLS),build/gds/$(c).gds build/mag/$(c).mag build/lef/$(c).lef build/dump/$(c).txt)

.PHONY: all views views8t compiler check-cells ctest rules-test signoff-extract signoff signoff8t test clean

all: views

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

ctest: views views8t
	ctest --test-dir build/cmake --output-on-failure -j $(JOBS)

# each rule table entry against Magic's DRC, one line a rule
rules-test: $(FOLSA)
	python3 tests/rules/rule_drc.py --folsa $(FOLSA) --rules $(RULES) --template $(ROW) \
		--cases tests/cases/rules --tap cells/folsa_tap_1.sym --pending signoff/pending --work build/rules

signoff-extract: views
	signoff extract $(SIGNOFF)

signoff8t: views8t
	signoff run $(SIGNOFF) -D layout=build/row8t -D lef=build/row8t/lef -D site=folsa8t --only drc,lvs,abutment,lef

signoff: views
	signoff run $(SIGNOFF)

# each stage prints its duration
test:
	@scripts/stage "compiler" $(MAKE) --no-print-directory compiler
	@scripts/stage "views" $(MAKE) --no-print-directory views views8t
	@scripts/stage "unit and layout tests" $(MAKE) --no-print-directory ctest
	@scripts/stage "rule tests" $(MAKE) --no-print-directory rules-test
	@scripts/stage "signoff extract" $(MAKE) --no-print-directory signoff-extract
	@scripts/stage "signoff, 2.72 um row" $(MAKE) --no-print-directory signoff8t
	@scripts/stage "signoff run" $(MAKE) --no-print-directory signoff

clean:
	rm -rf build
