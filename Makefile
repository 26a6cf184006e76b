# mbagmc channel

PYTHON ?= python3
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test unit signoff clean

all: model unit

include model/Makefile.inc

sim:
	signoff sim signoff/mbagmc.toml response --corner tt
	signoff sim signoff/mbagmc.toml power --corner tt
	signoff sim signoff/mbagmc.toml channel --corner tt

unit:
	$(PYTHON) -m pytest -v tests

signoff: model
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: unit signoff

clean:
	rm -rf build
