model_build := build/model
model_verilated := $(model_build)/verilated
model_rtl := rtl/comring_ctrl.sv
model_verilator_root := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)
model_flags := -O2 -std=c++17 -Wall -Wextra -Imodel -isystem /usr/include/eigen3 -isystem $(model_verilated) \
	-isystem $(model_verilator_root)/include -isystem $(model_verilator_root)/include/vltstd
model_headers := $(wildcard model/*.hpp)
model_sources := fit curve blocks controller loop analysis run
model_objects := $(model_sources:%=$(model_build)/%.o)
model_libraries := $(model_verilated)/libVcomring_ctrl.a $(model_verilated)/libverilated.a -pthread

.PHONY: model test-model logic-cases phase-noise

model: $(model_build)/comring_model $(model_build)/comring_logic_bench

# verilator builds the controller and its runtime with its own make, two jobs at most
$(model_verilated)/libVcomring_ctrl.a: $(model_rtl)
	@test -n "$(model_verilator_root)" || { echo "verilator is not installed" >&2; exit 1; }
	rm -rf $(model_verilated)
	mkdir -p $(model_verilated)
	verilator --cc --build -j 2 --no-timing -CFLAGS -O2 --Mdir $(model_verilated) $(model_rtl)

$(model_verilated)/libverilated.a: $(model_verilated)/libVcomring_ctrl.a

$(model_build)/%.o: model/%.cpp $(model_headers) $(model_verilated)/libVcomring_ctrl.a
	@mkdir -p $(@D)
	$(CXX) $(model_flags) -c $< -o $@

$(model_build)/model_test.o: tests/model_test.cpp $(model_headers) $(model_verilated)/libVcomring_ctrl.a
	@mkdir -p $(@D)
	$(CXX) $(model_flags) -c $< -o $@

$(model_build)/logic_bench.o: tests/logic/logic_bench.cpp $(model_headers) $(model_verilated)/libVcomring_ctrl.a
	@mkdir -p $(@D)
	$(CXX) $(model_flags) -c $< -o $@

$(model_build)/comring_model: $(model_build)/main.o $(model_objects) $(model_verilated)/libverilated.a
	$(CXX) $(model_flags) $(model_build)/main.o $(model_objects) $(model_libraries) -o $@

$(model_build)/comring_logic_bench: $(model_build)/logic_bench.o $(model_objects) $(model_verilated)/libverilated.a
	$(CXX) $(model_flags) $(model_build)/logic_bench.o $(model_objects) $(model_libraries) -o $@

$(model_build)/model_test: $(model_build)/model_test.o $(model_objects) $(model_verilated)/libverilated.a
	$(CXX) $(model_flags) $(model_build)/model_test.o $(model_objects) $(model_libraries) -o $@

test-model: model $(model_build)/model_test
	$(model_build)/model_test $(model_build)/comring_model

# the logic bench's off-nominal parameter sets, derived from the typical fit
logic-cases: tests/cases/fit_tt.txt
	python3 tests/cases/generate.py

# the loop model's phase noise by source at the typical corner, an estimate
phase-noise: model tests/cases/fit_tt.txt
	$(model_build)/comring_model noise tests/cases/fit_tt.txt > $(model_build)/noise_tt.txt
	python3 doc/plots/phase_noise.py $(model_build)/noise_tt.txt tt
