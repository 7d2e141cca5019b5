# sigrail make targets

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit signoff pending lvnodes blocks clean ctrl flow gates plots model

sim:
	$(SIGNOFF) sim signoff/sigrail.toml function --corner tt

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -v tests

signoff: layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "Pending items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending || echo "  none"

lvnodes:
	$(PYTHON) scripts/lvnodes.py

build/models/tt.inc:
	mkdir -p build/models
	printf '%s\n' \
	  '.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt' \
	  '.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt' \
	  '.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ' \
	  '.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ' > $@

# Block benches at typical, run by hand while designing; sign-off does not run them.
blocks: build/models/tt.inc
	mkdir -p build/blocks
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/blocks/
	echo 'set num_threads=1' >> build/blocks/.spiceinit
	@failed=0; for deck in benches/blocks/*.sp; do \
	  name=$$(basename $$deck .sp); \
	  echo "ngspice $$deck"; \
	  (cd build/blocks && PDK=ihp-sg13g2 ngspice -b ../../$$deck > $$name.log 2>&1) || { echo "  failed, see build/blocks/$$name.log"; failed=1; }; \
	  grep -E '^[A-Za-z_][A-Za-z0-9_]* = [^ ]+$$' build/blocks/$$name.log | sed 's/^/  /'; \
	done; exit $$failed

# Shortest block bench of each block at the corner crossings, run by hand outside CI
.PHONY: crossings
crossings:
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build

# Drawn core, from the kit's PCells
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
PCELL_LIBRARY = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib

.PHONY: layout
layout:
	@test -n "$(PDK_ROOT)" || { echo "make layout: PDK_ROOT is not set, so the SG13G2 kit cannot be found"; exit 1; }
	@test -d "$(PCELL_LIBRARY)" || { echo "make layout: the SG13G2 PCell library is missing at $(PCELL_LIBRARY)"; exit 1; }
	$(KLAYOUT_PYTHON) scripts/layout_core.py

# Controller benches in Icarus: the self-checking bench around the model and the reset test
ctrl:
	bash benches/ctrl/run.sh

# Long records on the real-number model in Icarus (enable, MODE sequence, 2 ms burst train), in build/model
model:
	bash benches/model/records.sh

# Controller through the kit's stock OpenROAD flow, in build/flow
flow:
	$(PYTHON) flow/run_flow.py

# Controller's gate netlist for the transistor benches, from the RTL through Yosys
gates:
	$(PYTHON) scripts/ctrl_gates.py

# Datasheet plots at typical, from signoff sim runs in build/plots (needs matplotlib)
plots:
	$(PYTHON) scripts/plots.py
