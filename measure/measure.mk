measure_build := build/measure
measure_flags := -O2 -std=c++17 -Wall -Wextra
measure_headers := measure/waveform.hpp

.PHONY: measure test-measure

measure: $(measure_build)/comring_measure

$(measure_build)/waveform.o: measure/waveform.cpp $(measure_headers)
	@mkdir -p $(@D)
	$(CXX) $(measure_flags) -c $< -o $@

$(measure_build)/main.o: measure/main.cpp $(measure_headers)
	@mkdir -p $(@D)
	$(CXX) $(measure_flags) -c $< -o $@

$(measure_build)/measure_test.o: tests/measure_test.cpp $(measure_headers)
	@mkdir -p $(@D)
	$(CXX) $(measure_flags) -Imeasure -c $< -o $@

$(measure_build)/comring_measure: $(measure_build)/main.o $(measure_build)/waveform.o
	$(CXX) $(measure_flags) $^ -o $@

$(measure_build)/measure_test: $(measure_build)/measure_test.o $(measure_build)/waveform.o
	$(CXX) $(measure_flags) $^ -o $@

test-measure: $(measure_build)/comring_measure $(measure_build)/measure_test
	rm -rf $(measure_build)/cases
	$(measure_build)/measure_test $(measure_build)/comring_measure $(measure_build)/cases
