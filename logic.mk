# LOGIC
COSIM_SOURCES := rtl/figslope_cosim.v rtl/figslope_ctrl.sv

.PHONY: logic-bench

cosim: build/figslope_cosim.so

# vlnggen exits with 0 even when Verilator fails, so the old library is removed first and
# the new one looked for afterwards.
build/figslope_cosim.so: $(COSIM_SOURCES)
	@mkdir -p build
	@rm -rf $@ build/figslope_cosim_obj_dir
	cd build && ngspice vlnggen -- -j 2 ../rtl/figslope_cosim.v ../rtl/figslope_ctrl.sv > figslope_cosim.log 2>&1
	@test -f $@ || { tail -n 30 build/figslope_cosim.log; echo "cosim: $@ was not built" >&2; exit 1; }

logic-bench:
	@$(PYTHON) tests/logic/run.py
