# mbagmc channel

PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LONG_CORNERS = tt slow_cold fast_hot
LONG_RUNS = $(LONG_CORNERS:%=long-%)

.PHONY: all sim test unit signoff layout picture clean long $(LONG_RUNS)

all: model layout unit

include model/Makefile.inc

# The channel benches simulate the drawn section and fit the model, so build both first.
sim: model layout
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

# long records on the model channel, the corners side by side
long: model layout
	$(MAKE) -j3 $(LONG_RUNS)
	$(PYTHON) -m mbagmc.long collect build/long $(LONG_CORNERS)

# Keep the pipe's failure, so that a failed corner stops make.
$(LONG_RUNS): SHELL := /bin/bash
$(LONG_RUNS): .SHELLFLAGS := -o pipefail -c
$(LONG_RUNS): long-%:
	mkdir -p build/long/$*
	signoff sim benches/long.toml long --corner $* --out build/long/$*/signoff 2>&1 | tee build/long/$*/run.log | sed -u 's/^/$*: /'

clean:
	rm -rf build

# datasheet from a finished sign-off run

RUN_MBAGMC ?= build/signoff/mbagmc
RUN_SECTION ?= build/signoff/biquad_1
RUN_COMMIT ?= $(shell git rev-parse --short HEAD)
LONG_RECORDS ?=
NOT_IN_RUN ?=
OFFSET_SPLIT ?=
SERVO_OFFSET_SPLIT ?=

.PHONY: datasheet offset-split

datasheet: build/layout/biquad_1.gds
	$(PYTHON) doc/datasheet.py $(RUN_MBAGMC) $(RUN_SECTION) $(RUN_COMMIT) $(LONG_RECORDS) \
		$(if $(NOT_IN_RUN),--not-in-run $(NOT_IN_RUN)) $(if $(OFFSET_SPLIT),--offset-split $(OFFSET_SPLIT)) \
		$(if $(SERVO_OFFSET_SPLIT),--servo-offset-split $(SERVO_OFFSET_SPLIT))

# offset with mismatch on one block at a time, 30 samples each at tt, eight ngspice runs side by side;
# OFFSET_BENCH=servo_offset splits the residual offset with the servo on
OFFSET_BENCH ?= offset
offset-split:
	$(PYTHON) doc/offset_split.py $(RUN_MBAGMC) build/offset_split/$(OFFSET_BENCH) --bench $(OFFSET_BENCH)
