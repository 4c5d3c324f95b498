DESIGN ?= designs/ctdsm.tcl
NAME := $(basename $(notdir $(DESIGN)))
SUKSIZE := bin/suksize
CELLS := ota ota2 ota3 comparator int1 int2 int3
DRAWN := ota ota2 ota3 comparator
INTEGRATORS := int1:ota int2:ota2 int3:ota3
LIB := $(wildcard lib/suksize/*.tcl lib/suksize/cells/*.tcl)

SIZES := $(foreach cell,$(CELLS),build/$(NAME)/$(cell)/sizes.tcl)
NETLISTS := $(foreach cell,$(CELLS),build/$(NAME)/$(cell)/$(cell).spice)
LAYOUTS := $(foreach cell,$(CELLS),build/$(NAME)/$(cell)/$(cell).gds)
EXTRACTIONS := $(foreach cell,$(CELLS),build/$(NAME)/$(cell)/$(cell)_merged.spice)

.PHONY: all loop persian candidates jitter scale trim tables size schematic benches layout extract guard signoff test unit reference views clean

all: signoff

loop: build/$(NAME)/loop.txt
persian: build/doc/persian_check.md
candidates: build/doc/ota_candidates.md
jitter: build/$(NAME)/jitter.txt
scale: build/$(NAME)/scale.txt
trim: build/$(NAME)/trim_study.md
tables: build/tables/done
size: $(SIZES)
schematic: $(NETLISTS)
benches: build/$(NAME)/benches/done
layout: $(LAYOUTS)
extract: $(EXTRACTIONS)

build/$(NAME)/loop.txt: $(DESIGN) $(LIB)
	$(SUKSIZE) loop $(DESIGN)

build/doc/persian_check.md: doc/persian_check.tcl $(LIB)
	tclsh doc/persian_check.tcl $@

build/doc/ota_candidates.md: doc/ota_candidates.tcl build/$(NAME)/ota/sizes.tcl $(LIB)
	tclsh doc/ota_candidates.tcl $@

build/$(NAME)/jitter.txt: $(DESIGN) $(LIB)
	$(SUKSIZE) jitter $(DESIGN)

build/$(NAME)/scale.txt: $(DESIGN) $(LIB)
	$(SUKSIZE) scale $(DESIGN)

build/$(NAME)/trim_study.md: $(DESIGN) $(LIB)
	$(SUKSIZE) trim $(DESIGN)

build/tables/done: lib/suksize/tables.tcl lib/suksize/spice.tcl
	$(SUKSIZE) tables
	touch $@

build/$(NAME)/benches/done: $(DESIGN) $(LIB)
	$(SUKSIZE) benches $(DESIGN)
	touch $@

# Each cell is sized, drawn and extracted on its own.
define cell_rules
build/$(NAME)/$(1)/sizes.tcl: build/tables/done $(DESIGN) $(LIB)
	$(SUKSIZE) size $(DESIGN) $(1)

build/$(NAME)/$(1)/$(1).spice: build/$(NAME)/$(1)/sizes.tcl
	$(SUKSIZE) schematic $(DESIGN) $(1)

build/$(NAME)/$(1)/$(1).gds: build/$(NAME)/$(1)/sizes.tcl
	$(SUKSIZE) layout $(DESIGN) $(1)

build/$(NAME)/$(1)/$(1)_merged.spice: build/$(NAME)/$(1)/$(1).gds $(LIB)
	$(SUKSIZE) extract $(DESIGN) $(1)
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))

# An integrator is netlisted and drawn around its op-amp.
define integrator_rules
build/$(NAME)/$(1)/$(1).spice: build/$(NAME)/$(2)/$(2).spice
build/$(NAME)/$(1)/$(1).gds: build/$(NAME)/$(2)/$(2).gds
endef
$(foreach pair,$(INTEGRATORS),$(eval $(call integrator_rules,$(word 1,$(subst :, ,$(pair))),$(word 2,$(subst :, ,$(pair))))))

# Runs every time, so that a failed rule never leaves a report that make takes as current
guard: layout
	$(SUKSIZE) guard $(DESIGN)

signoff: loop persian candidates trim schematic benches layout extract
	signoff run signoff/$(NAME).toml

# Transient cost benchmark, kept out of test because it runs for many minutes
.PHONY: cost
cost: schematic layout extract
	signoff extract tests/cases/extract_signoff.toml ota
	$(SUKSIZE) cost $(DESIGN)

# Committed views, rebuilt from the flow's output
views: schematic persian candidates trim
	for cell in $(DRAWN); do cp build/$(NAME)/$$cell/$$cell.sch schematics/$$cell.sch; done
	cp build/doc/persian_check.md doc/persian_check.md
	cp build/doc/ota_candidates.md doc/ota_candidates.md
	cp build/$(NAME)/trim_study.md doc/trim_study.md

test: loop persian candidates jitter scale trim schematic benches layout extract guard unit reference

unit:
	tclsh tests/all.tcl

reference:
	python3 -m pytest -q tests/reference

clean:
	rm -rf build spec
