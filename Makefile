# sram16x16 build, tests and sign-off
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BUILD := build
# A macro run holds up to about 3 GB, so at most six run at once on a 24 GB machine.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 6 ] && n=6; echo $$n)

.PHONY: all netlists generated model test signoff check trim-tt access-tt delay-tt disturb-tt energy-split clean

all: generated model

# netlists and decks typed out by scripts; the committed copies must match
GENERATED := cells/array.spice cells/control.spice cells/row_decoder.spice cells/delay_line.spice benches/disturb.sp

netlists:
	$(PYTHON) cells/array.py > cells/array.spice
	$(PYTHON) cells/control.py > cells/control.spice
	$(PYTHON) cells/row_decoder.py > cells/row_decoder.spice
	$(PYTHON) cells/delay_line.py cells/delay_line.spice
	cd benches && $(PYTHON) disturb.py > disturb.sp

generated:
	mkdir -p $(BUILD)/generated
	$(PYTHON) cells/array.py > $(BUILD)/generated/array.spice
	$(PYTHON) cells/control.py > $(BUILD)/generated/control.spice
	$(PYTHON) cells/row_decoder.py > $(BUILD)/generated/row_decoder.spice
	$(PYTHON) cells/delay_line.py $(BUILD)/generated/delay_line.spice
	cd benches && $(PYTHON) disturb.py > ../$(BUILD)/generated/disturb.sp
	for file in $(GENERATED); do diff -u $$file $(BUILD)/generated/$$(basename $$file) || exit 1; done

model:
	mkdir -p $(BUILD)/model
	iverilog -g2012 -Wall -o $(BUILD)/model/search.vvp model/sram16x16_model.sv model/search_tb.sv

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; done

# the whole check that CI runs: every configuration, then each bench's CPU time and the open items
check: all test
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	  echo "== CPU time of each bench, $$config"; \
	  $(PYTHON) tools/cpu_report.py build/signoff/$$(basename $$config .toml) || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# one bench at one corner, while designing
trim-tt access-tt delay-tt disturb-tt:
	signoff sim signoff/sram16x16.toml $(@:-tt=) --corner tt

# read energy by block at tt, each block's supply behind its own 0 V source (no row reads it)
energy-split:
	signoff sim signoff/sram16x16.toml energy --corner tt --out $(BUILD)/energy
	grep '_pj = ' $(BUILD)/energy/spec/energy/tt/command.log

clean:
	rm -rf $(BUILD)
