PYTHON ?= python3
CELLS = gm_cell gm_doublet bias dump_holder subtractor reset

# the kit's .spiceinit finds its models through $PDK_ROOT/$PDK
export PDK = ihp-sg13g2

.PHONY: all reduced check-layout charge-settings proxy reduction test clean

all:
	$(PYTHON) -m pleqo build --out build

# RC extraction of every cell with its wire resistors merged, the netlists that signoff simulates
reduced: all
	signoff extract signoff/column8.toml -D reduced= $(CELLS)
	$(PYTHON) -m pleqo.reduce $(CELLS:%=build/extracted/%.spice) --out build/reduced

check-layout: all
	$(PYTHON) -m pleqo.checks.layout $(CELLS:%=build/gds/%.gds)

# the charge testbench at its own settings against tight ones, at tt
charge-settings: reduced
	signoff sim signoff/column8.toml charge --corner tt
	$(PYTHON) -m pleqo.settings build/signoff/column8.sim.charge/spec/charge/tt

# the subtractor's schematic against its reduced extraction in two chained conversions, at tt
proxy: reduced
	$(PYTHON) -m pleqo.proxy

# every cell's full extraction against its reduced one in the same proxy, at tt, ss_wcs and ff_bcs
reduction: reduced
	$(PYTHON) -m pleqo.proxy --reduction

test: check-layout reduced
	$(PYTHON) -m pytest -q tests
	signoff run signoff/column8.toml

clean:
	rm -rf build .pytest_cache
