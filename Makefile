# waltz-tank: build, tests and sign-off

CONFIG := signoff/waltz_tank.toml
CORNER ?= tt
CORNERS := tt ss_cold ff_hot lowf_hot highf_cold

.PHONY: all setup build test main signoff crossings tables band-table model-table plots clean

all: build

include rtl/rtl.mk
include layout/layout.mk
include model/model.mk

# Python packages that the measurement code and its tests import
setup: build/.setup
build/.setup:
	python3 -m pip install -q numpy pytest
	mkdir -p build && touch $@

build: setup cosim model layout pex

test: build
	python3 -m pytest -q
	$(MAKE) --no-print-directory cosim-smoke
	$(MAKE) --no-print-directory logic-test

# The typical calibration: the whole circuit with the logic in d_cosim
main: build
	signoff sim $(CONFIG) main --corner $(CORNER) -j 1

signoff: build
	signoff run $(CONFIG)

# The short benches and tune at the crossings of the supply, temperature and process
# ranges, outside CI; three runs at a time
crossings: setup layout pex
	signoff run crossings/waltz_tank_crossings.toml -j 3 --out build/crossings

# npn13G2 fT and gm/Ic at tt, the table the HBTs are sized from
tables:
	mkdir -p build/tables
	cd build/tables && SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2 \
		ngspice -b ../../benches/hbt_table.sp > hbt_table.log
	python3 -m waltz.hbt_table build/tables/hbt_table.log > doc/npn13g2_tables.csv

# The tune bench at every corner, one core each, and the per-band table from it
band-table: build
	mkdir -p build/corners
	for corner in $(CORNERS); do \
		signoff sim $(CONFIG) tune --corner $$corner -j 1 --out build/corners/tune_$$corner \
			> build/corners/tune_$$corner.out 2>&1 & \
	done; wait
	python3 -m waltz.band_report $$(git rev-parse --short HEAD) $(foreach corner,$(CORNERS),$(corner)=build/corners/tune_$(corner)/spec/tune/$(corner)/run.log) \
		> doc/band_table.rst

# The model's fitted parameters at every corner, from the model bench's runs of
# the last sign-off in build/
model-table:
	python3 -m waltz.model_table $$(git rev-parse --short HEAD) build/signoff/waltz_tank/spec > doc/model_table.rst

# Datasheet plots from the runs of the last sign-off in build/ (make signoff or
# .ci/run first), named after the commit checked out
build/.plots-setup:
	python3 -m pip install -q matplotlib
	mkdir -p build && touch $@

plots: build/.setup build/.plots-setup layout-png
	python3 -m waltz.plots build/signoff/waltz_tank/spec doc $$(git rev-parse --short HEAD)

clean:
	rm -rf build
