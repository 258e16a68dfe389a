# logic co-simulation library for d_cosim
COSIM_DIR     := build/cosim
COSIM_SOURCES := rtl/ec_ctrl_cosim.sv rtl/ec_ctrl.sv rtl/ec_counter.sv
COSIM_LIBRARY := $(COSIM_DIR)/ec_ctrl_cosim.so
COSIM_FLAGS   := --build-jobs 2 --top-module ec_ctrl_cosim -Wall

.PHONY: cosim
cosim: $(COSIM_LIBRARY)

# vlnggen names its output after a source ending in .v; with .sv sources it writes
# ".so" and "_obj_dir" in the current folder, so it runs inside the build folder.
$(COSIM_LIBRARY): $(COSIM_SOURCES) rtl/Makefile.inc
	rm -rf $(COSIM_DIR)/_obj_dir $(COSIM_DIR)/.so
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- $(COSIM_FLAGS) $(abspath $(COSIM_SOURCES)) < /dev/null > vlnggen.log 2>&1
	test -f $(COSIM_DIR)/.so || { tail -20 $(COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/.so $@
