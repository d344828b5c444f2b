measure_build := build/measure
measure_flags := -O2 -std=c++17 -Wall -Wextra
measure_headers := measure/waveform.hpp measure/options.hpp measure/records.hpp

.PHONY: measure test-measure

measure: $(measure_build)/comring_measure $(measure_build)/comring_fit

$(measure_build)/waveform.o: measure/waveform.cpp $(measure_headers)
	@mkdir -p $(@D)
	$(CXX) $(measure_flags) -c $< -o $@

$(measure_build)/main.o: measure/main.cpp $(measure_headers)
	@mkdir -p $(@D)
	$(CXX) $(measure_flags) -c $< -o $@

$(measure_build)/records.o: measure/records.cpp $(measure_headers)
	@mkdir -p $(@D)
	$(CXX) $(measure_flags) -c $< -o $@

$(measure_build)/fit.o: measure/fit.cpp $(measure_headers)
	@mkdir -p $(@D)
	$(CXX) $(measure_flags) -c $< -o $@

$(measure_build)/measure_test.o: tests/measure_test.cpp tests/fit_test.hpp $(measure_headers)
	@mkdir -p $(@D)
	$(CXX) $(measure_flags) -Imeasure -c $< -o $@

$(measure_build)/fit_test.o: tests/fit_test.cpp tests/fit_test.hpp
	@mkdir -p $(@D)
	$(CXX) $(measure_flags) -c $< -o $@

$(measure_build)/comring_measure: $(measure_build)/main.o $(measure_build)/waveform.o
	$(CXX) $(measure_flags) $^ -o $@

$(measure_build)/comring_fit: $(measure_build)/fit.o $(measure_build)/records.o $(measure_build)/waveform.o
	$(CXX) $(measure_flags) $^ -o $@

$(measure_build)/measure_test: $(measure_build)/measure_test.o $(measure_build)/fit_test.o $(measure_build)/waveform.o
	$(CXX) $(measure_flags) $^ -o $@

test-measure: $(measure_build)/comring_measure $(measure_build)/comring_fit $(measure_build)/measure_test
	rm -rf $(measure_build)/cases
	$(measure_build)/measure_test $(measure_build)/comring_measure $(measure_build)/comring_fit $(measure_build)/cases
