DESIGN ?= designs/ctdsm.tcl
NAME := $(basename $(notdir $(DESIGN)))
SUKSIZE := bin/suksize
OTA := build/$(NAME)/ota
LIB := $(wildcard lib/suksize/*.tcl)

.PHONY: all loop persian jitter scale trim tables size schematic benches layout extract guard signoff test unit reference views clean

all: signoff

loop: build/$(NAME)/loop.txt
persian: build/doc/persian_check.md
jitter: build/$(NAME)/jitter.txt
scale: build/$(NAME)/scale.txt
trim: build/$(NAME)/trim_study.md
tables: build/tables/done
size: $(OTA)/sizes.tcl
schematic: $(OTA)/ota.spice
benches: build/$(NAME)/benches/done
layout: $(OTA)/ota.gds
extract: $(OTA)/ota_merged.spice

build/$(NAME)/loop.txt: $(DESIGN) $(LIB)
	$(SUKSIZE) loop $(DESIGN)

build/doc/persian_check.md: doc/persian_check.tcl $(LIB)
	tclsh doc/persian_check.tcl $@

build/$(NAME)/jitter.txt: $(DESIGN) $(LIB)
	$(SUKSIZE) jitter $(DESIGN)

build/$(NAME)/scale.txt: $(DESIGN) $(LIB)
	$(SUKSIZE) scale $(DESIGN)

build/$(NAME)/trim_study.md: $(DESIGN) $(LIB)
	$(SUKSIZE) trim $(DESIGN)

build/tables/done: lib/suksize/tables.tcl lib/suksize/spice.tcl
	$(SUKSIZE) tables
	touch $@

$(OTA)/sizes.tcl: build/tables/done $(DESIGN) $(LIB)
	$(SUKSIZE) size $(DESIGN)

$(OTA)/ota.spice: $(OTA)/sizes.tcl
	$(SUKSIZE) schematic $(DESIGN)

build/$(NAME)/benches/done: $(DESIGN) $(LIB)
	$(SUKSIZE) benches $(DESIGN)
	touch $@

$(OTA)/ota.gds: $(OTA)/sizes.tcl
	$(SUKSIZE) layout $(DESIGN)

$(OTA)/ota_merged.spice: $(OTA)/ota.gds $(LIB)
	$(SUKSIZE) extract $(DESIGN)

# Runs every time, so that a failed rule never leaves a report that make takes as current
guard: layout
	$(SUKSIZE) guard $(DESIGN)

signoff: loop persian trim schematic benches layout extract
	signoff run signoff/$(NAME).toml

# Transient cost benchmark, kept out of test because it runs for many minutes
.PHONY: cost
cost: schematic layout extract
	signoff extract tests/cases/extract_signoff.toml ota
	$(SUKSIZE) cost $(DESIGN)

# Committed views, rebuilt from the flow's output
views: schematic persian trim
	cp $(OTA)/ota.sch schematics/ota.sch
	cp build/doc/persian_check.md doc/persian_check.md
	cp build/$(NAME)/trim_study.md doc/trim_study.md

test: loop persian jitter scale trim schematic benches layout extract guard unit reference

unit:
	tclsh tests/all.tcl

reference:
	python3 -m pytest -q tests/reference

clean:
	rm -rf build spec
