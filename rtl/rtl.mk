# Calibration logic: d_cosim library and testbench, run from the repository root

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/waltz_cal_cosim.so
LOGIC_RTL := rtl/waltz_cal.sv rtl/waltz_cal_cosim.sv

.PHONY: cosim logic-test cosim-smoke

cosim: $(COSIM_LIB)

# vlnggen names its library after the first .v file it is given, so the wrapper goes in as a
# .v copy. It also exits 0 when Verilator or g++ fails, so success is judged by the library.
$(COSIM_LIB): $(LOGIC_RTL)
	rm -rf $(COSIM_LIB) $(COSIM_DIR)/waltz_cal_cosim_obj_dir $(COSIM_DIR)/waltz_cal_cosim.v
	mkdir -p $(COSIM_DIR)
	cp rtl/waltz_cal_cosim.sv $(COSIM_DIR)/waltz_cal_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module waltz_cal_cosim \
		waltz_cal_cosim.v ../../rtl/waltz_cal.sv > vlnggen.log 2>&1 || true
	@test -f $@ || { tail -n 30 $(COSIM_DIR)/vlnggen.log; echo "vlnggen did not build $@"; exit 1; }

logic-test:
	sh tests/logic/run_bench.sh

# The deck names the library through $ROOT, which signoff fills in, so a hand run does the same.
cosim-smoke: $(COSIM_LIB)
	sed 's#$$ROOT#$(CURDIR)#g' tests/cases/cosim_smoke.sp > $(COSIM_DIR)/cosim_smoke.sp
	cd $(COSIM_DIR) && ngspice -b cosim_smoke.sp > cosim_smoke.log 2>&1
	@grep -E '^[a-z_]+ = ' $(COSIM_DIR)/cosim_smoke.log
	@grep -q '^done = 1$$' $(COSIM_DIR)/cosim_smoke.log
	@grep -q '^band_matches_bank = 1$$' $(COSIM_DIR)/cosim_smoke.log
	@grep -q '^bar_complements = 1$$' $(COSIM_DIR)/cosim_smoke.log
