PYTHON ?= python3

# the kit's .spiceinit finds its models through $PDK_ROOT/$PDK
export PDK = ihp-sg13g2

.PHONY: all test clean

all:
	$(PYTHON) -m pleqo build --out build

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/column8.toml

clean:
	rm -rf build .pytest_cache
