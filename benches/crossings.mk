.PHONY: crossings

# every bench once at the four crossings, outside make check
crossings: model
	sh benches/crossings.sh
