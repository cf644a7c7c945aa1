PYTHON ?= python3
CELLS = gm_cell gm_doublet bias dump_holder subtractor reset

# the kit's .spiceinit finds its models through $PDK_ROOT/$PDK
export PDK = ihp-sg13g2

.PHONY: all check-layout test clean

all:
	$(PYTHON) -m pleqo build --out build

check-layout: all
	$(PYTHON) -m pleqo.checks.layout $(CELLS:%=build/gds/%.gds)

test: check-layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/column8.toml

clean:
	rm -rf build .pytest_cache
