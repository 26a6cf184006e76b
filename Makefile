# mbagmc channel

PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test unit signoff layout picture clean

all: model layout unit

include model/Makefile.inc

sim:
	signoff sim signoff/mbagmc.toml response --corner tt
	signoff sim signoff/mbagmc.toml power --corner tt
	signoff sim signoff/mbagmc.toml channel --corner tt

unit:
	$(PYTHON) -m pytest -v tests

layout: build/layout/biquad_1.gds

build/layout/biquad_1.gds: layout/biquad_1.py $(wildcard layout/parts/*.py)
	mkdir -p $(dir $@)
	$(LAYOUT_PYTHON) layout/biquad_1.py $@

picture: build/layout/biquad_1.gds
	$(LAYOUT_PYTHON) layout/picture.py $< doc/biquad_1_layout.png

signoff: model layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: unit signoff

clean:
	rm -rf build
