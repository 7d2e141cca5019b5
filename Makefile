# sigrail make targets

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit signoff pending lvnodes blocks clean

sim:
	$(SIGNOFF) sim signoff/sigrail.toml function --corner tt

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -v tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "Pending items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending || echo "  none"

lvnodes:
	$(PYTHON) scripts/lvnodes.py

blocks:
	$(SIGNOFF) sim signoff/sigrail.toml buffer_zg --corner tt

clean:
	rm -rf build
