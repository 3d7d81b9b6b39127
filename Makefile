CONFIG := signoff/purediff_ota.toml

.PHONY: all sim test unit signoff pending clean

all: test

# MAIN JOB AT TYPICAL
sim:
	signoff sim $(CONFIG) pga --corner tt
	@cat build/signoff/purediff_ota.sim.pga/spec/table.md

# OWN TESTS, THEN SIGN-OFF
# The open items are printed whatever the verdict, and the verdict's status is kept.
test: unit
	@status=0; signoff run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

unit:
	tclsh tests/trim.test

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@grep -v -E '^[[:space:]]*(#|$$)' signoff/pending

clean:
	rm -rf build spec
