# Tritbank: ternary standard cells for sky130A

CELLS := tpti_1 tnti_1 tsti_1 tdff2_1 tdrv_1
CORNERS := tt_025C_1v80 ss_100C_1v60
PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIG := signoff/tritbank.toml
export PYTHONPATH := $(CURDIR)

family = $(firstword $(subst _, ,$(1)))
corner = $(firstword $(subst _, ,$(1)))

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/cells/%.lef) build/lef/tritbank.lef
NETLISTS := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/tritbank__%.lib)
VERILOG := $(foreach cell,$(CELLS),build/verilog/$(call family,$(cell))/$(cell).v)

.PHONY: all packages gds lef extract lib verilog vtc install compare datasheets test pytest signoff pending clean

all: packages gds lef lib verilog vtc

# PYTHON PACKAGES
# Only the packages that tritbank imports are installed. tritbank itself runs from this checkout through
# PYTHONPATH, so a copy of the project that make builds in (a planted fault) never moves the installed code.
packages: build/packages.stamp

build/packages.stamp: pyproject.toml
	@mkdir -p build
	$(PYTHON) -m pip install -q $$($(PYTHON) -c "import tomllib; print(' '.join(tomllib.load(open('pyproject.toml', 'rb'))['project']['dependencies']))")
	touch $@

gds: $(GDS)
lef: $(LEF)
extract: $(NETLISTS)
lib: $(LIBS)
verilog: $(VERILOG)

# LAYOUT AND ABSTRACTS
define CELL_RULES
build/gds/$(1).gds: cells/$(2)/$(2).py tritbank/draw.py tritbank/rules.py tritbank/template.py
	@mkdir -p build/gds
	$(PYTHON) cells/$(2)/$(2).py $$@ $(1)

build/lef/cells/$(1).lef: build/gds/$(1).gds cells/$(2)/$(1).cdl tritbank/lef.py
	@mkdir -p build/lef/cells
	$(PYTHON) -m tritbank.lef --gds $$< --cell $(1) --cdl cells/$(2)/$(1).cdl --out $$@
endef
$(foreach cell,$(CELLS),$(eval $(call CELL_RULES,$(cell),$(call family,$(cell)))))

build/lef/tritbank.lef: $(CELLS:%=build/lef/cells/%.lef)
	$(PYTHON) -m tritbank.lef --out $@ --combine $^

# EXTRACTION
$(NETLISTS) &: $(GDS) $(foreach cell,$(CELLS),cells/$(call family,$(cell))/$(cell).cdl) $(CONFIG)
	signoff extract $(CONFIG) $(CELLS)

# CHARACTERISATION
# Every output's max_capacitance is the load where its transition reaches max_transition at ss, in both files,
# so the other corners wait for the ss file.
DRIVE_LIB := build/lib/tritbank__ss_100C_1v60.lib
drive_from = $(if $(filter $(DRIVE_LIB),$(1)),,--drive-from $(DRIVE_LIB))

build/lib/tritbank__%.lib: $(NETLISTS) $(CELLS:%=build/lef/cells/%.lef) $(wildcard tritbank/characterize/*.py)
	@mkdir -p build/lib
	$(PYTHON) -m tritbank.characterize --corner $(call corner,$*) --cells $(CELLS) \
		--netlists build/extracted --lef-dir build/lef/cells --jobs $(JOBS) --out $@ $(call drive_from,$@)

$(filter-out $(DRIVE_LIB),$(LIBS)): $(DRIVE_LIB)

# VERILOG MODELS
$(VERILOG) &: build/lib/tritbank__tt_025C_1v80.lib tritbank/verilog.py tritbank/catalog.py
	@mkdir -p build/verilog
	$(PYTHON) -m tritbank.verilog --lib $< --out-dir build/verilog --cells $(CELLS)

# COMMITTED VIEWS
install: all
	for cell in $(CELLS); do \
		family=$${cell%_*}; \
		cp build/lef/cells/$$cell.lef cells/$$family/$$cell.lef; \
		cp build/verilog/$$family/$$cell.v cells/$$family/$$cell.v; \
	done
	cp build/lef/tritbank.lef lef/tritbank.lef
	cp $(LIBS) lib/

# REPORTS
vtc: doc/vtc.md build/vtc/vtc.png

doc/vtc.md build/vtc/vtc.png &: $(GDS) benches/vtc.sp benches/vtc_post.py tritbank/vtc.py tritbank/vtc_report.py tritbank/skew.py \
		$(CONFIG) signoff/skew.toml
	$(PYTHON) -m tritbank.vtc_report --out doc/vtc.md --plot build/vtc/vtc.png

compare: doc/cells.md doc/tdrv_buf.md doc/dff_compare.md

DATASHEETS := $(CELLS:%=doc/datasheets/%.md)
datasheets: $(DATASHEETS)

# The vtc report and the datasheets both run the vtc bench in signoff's one
# folder for it, so the datasheets wait for the report.
$(DATASHEETS) &: $(CORNERS:%=lib/tritbank__%.lib) $(GDS) benches/vtc.sp benches/vtc_post.py benches/cell_leakage.sp \
		benches/swing.sp benches/swing_post.py tritbank/datasheet.py tritbank/catalog.py signoff/pending $(CONFIG) | doc/vtc.md
	$(PYTHON) -m tritbank.datasheet --run

doc/cells.md: $(CORNERS:%=lib/tritbank__%.lib) tritbank/compare.py $(wildcard tritbank/characterize/*.py)
	$(PYTHON) -m tritbank.compare --jobs $(JOBS) --out $@

doc/tdrv_buf.md: $(CORNERS:%=lib/tritbank__%.lib) tritbank/compare.py $(wildcard tritbank/characterize/*.py)
	$(PYTHON) -m tritbank.compare --jobs $(JOBS) --out $@ --kit-cell sky130_fd_sc_hd__buf_1 --kit-pins A X \
		--cells tdrv_1 --pins P Y --work build/compare_buf

doc/dff_compare.md: build/extracted/tdff2_1.spice cells/tdff2/tdff2_1.lef tritbank/dff_compare.py $(wildcard tritbank/characterize/*.py)
	$(PYTHON) -m tritbank.dff_compare --jobs $(JOBS) --out $@

include block/block.mk
include tritbank/deck/deck.mk

# TESTS AND SIGN-OFF
test: all block pytest signoff deck pending

pytest:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)
	signoff run signoff/skew.toml --only spec

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
