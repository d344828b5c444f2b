rtl_build := build/rtl
rtl_sources := rtl/comring_ctrl.sv

.PHONY: rtl-lint test-reset

# lint, then synthesis with no latch allowed
rtl-lint: $(rtl_sources)
	@mkdir -p $(rtl_build)
	verilator --lint-only -Wall $(rtl_sources)
	yosys -q -l $(rtl_build)/synth.log -p "read_slang $(rtl_sources); synth -top comring_ctrl; \
	  check -assert; select -assert-none t:\$$_DLATCH* t:\$$dlatch*; tee -o $(rtl_build)/stat.txt stat"

test-reset:
	sh tests/reset/run.sh
