# Layouts of the tank blocks: GDS from layout/draw.py, pictures for doc/

LAYOUT_DIR := build/layout
LAYOUT_BLOCKS := vco_core varactor cap_bank
LAYOUT_GDS := $(LAYOUT_BLOCKS:%=$(LAYOUT_DIR)/%.gds)
LAYOUT_PNG := $(LAYOUT_BLOCKS:%=doc/layout_%.png)

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

$(LAYOUT_DIR)/.setup:
	python3 -m pip install -q gdstk
	mkdir -p $(LAYOUT_DIR) && touch $@

$(LAYOUT_DIR)/%.gds: layout/draw.py cells/%.spice $(LAYOUT_DIR)/.setup
	python3 layout/draw.py $*

layout-png: $(LAYOUT_PNG)

doc/layout_%.png: $(LAYOUT_DIR)/%.gds layout/png.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/png.py -rd gds=$< -rd png=$@ -rd size=400

# Magic's extraction of each drawn block, its fingers merged into the
# schematic's devices; the sign-off configurations simulate build/pex/
PEX_NETLISTS := $(LAYOUT_BLOCKS:%=build/pex/%.spice)

.PHONY: pex

pex: $(PEX_NETLISTS)

build/pex/%.spice: $(LAYOUT_DIR)/%.gds cells/%.spice layout/extract.toml waltz/fingers.py
	signoff extract layout/extract.toml $*
	python3 -m waltz.fingers build/extracted/$*.spice $@
