# mbagmc channel

PYTHON ?= python3
CONFIG = signoff/mbagmc.toml

.PHONY: all sim test unit signoff clean

all: sim

sim:
	signoff sim $(CONFIG) response --corner tt
	signoff sim $(CONFIG) power --corner tt
	signoff sim $(CONFIG) channel --corner tt

unit:
	$(PYTHON) -m pytest -v tests

signoff:
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
