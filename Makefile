CONFIG := signoff/comring.toml

.PHONY: all loop check test tables design clean

all: loop

include measure/measure.mk
include rtl/rtl.mk
include model/model.mk
include benches/fit.mk
include benches/crossings.mk

loop: measure
	signoff sim $(CONFIG) loop --corner tt

test: test-measure rtl-lint test-model

check: test measure
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; grep -v '^\s*$$' signoff/pending; exit $$status

tables:
	sh tables/generate.sh

design:
	for deck in benches/design/*.spice; do sh benches/run_design.sh $$deck tt || exit 1; done

clean:
	rm -rf build
