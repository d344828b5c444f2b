pfd_pump_build := build/pfd_pump
PFD_PUMP_CORNER ?= tt
PFD_PUMP_FLAGS ?=

.PHONY: pfd-pump-sweep

# every trim code on transients at every hold, outside make check
pfd-pump-sweep: layout
	@mkdir -p $(pfd_pump_build)
	sed 's/^let everytrim = 0$$/let everytrim = 1/' benches/pfd_pump.spice > $(pfd_pump_build)/sweep.spice
	grep -q '^let everytrim = 1$$' $(pfd_pump_build)/sweep.spice
	printf '%s\n' \
	  'include = ["signoff/comring.limits.toml"]' \
	  'name = "pfd_pump_sweep"' \
	  '[library]' \
	  'cells = ["comring_pfd", "comring_pump", "comring_filter"]' \
	  'schematic = "circuits/{cell}.spice"' \
	  '[[cell]]' \
	  'name = "comring_pump"' \
	  'layout = "build/layout/comring_pump.gds"' \
	  'extracted = "build/layout/comring_pump.spice"' \
	  '[[bench]]' \
	  'name = "pfd_pump"' \
	  'deck = "$(pfd_pump_build)/sweep.spice"' \
	  'minutes = 120' \
	  '[spice]' \
	  'options = "method=trap"' > $(pfd_pump_build)/sweep.toml
	signoff sim $(pfd_pump_build)/sweep.toml pfd_pump --corner $(PFD_PUMP_CORNER) -j 2 $(PFD_PUMP_FLAGS)
