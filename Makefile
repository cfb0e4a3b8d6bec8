# sram16x16 build, tests and sign-off
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BUILD := build
# A macro run holds up to about 3 GB, so at most six run at once on a 24 GB machine.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 6 ] && n=6; echo $$n)

.PHONY: all netlists generated model test signoff check trim-tt access-tt delay-tt disturb-tt search-tt logic flow energy-split clean
.PHONY: hold-grid timing-mc crossings sense-mc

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
	iverilog -g2012 -Wall -o $(BUILD)/model/search.vvp rtl/trim_controller.sv model/sram16x16_model.sv model/search_tb.sv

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
trim-tt access-tt delay-tt disturb-tt search-tt:
	signoff sim signoff/sram16x16.toml $(@:-tt=) --corner tt

# the controller's logic bench and its run through the stock flow
logic flow:
	signoff sim signoff/sram16x16.toml $@ --corner tt

# read energy by block at tt, each block's supply behind its own 0 V source (no row reads it)
energy-split:
	signoff sim signoff/sram16x16.toml energy --corner tt --out $(BUILD)/energy
	grep '_pj = ' $(BUILD)/energy/spec/energy/tt/command.log

# Records too long for CI, from tools/records.toml. Two runs at once by default, as a macro
# run holds about 3 GB; a smaller grid or set of crossings is chosen on the command line, for
# example make hold-grid PROCESSES=tt HOLD_SUPPLIES=1.62 HOLD_TEMPERATURES=-40
RECORDS := tools/records.toml
RECORD_JOBS ?= 2
PROCESSES ?= tt ss ff sf fs
HOLD_SUPPLIES ?= 1.62,1.98
HOLD_TEMPERATURES ?= -40,85
CROSSING_BENCHES ?= column control delay
CROSSING_CORNERS ?= ss,ff_low_supply,ss_low_rc,ff_high_rc

# code trimmed at 1.62 V, 25 C of each process, read at every supply and temperature end
hold-grid:
	@status=0; \
	for process in $(PROCESSES); do \
	  signoff sim $(RECORDS) hold_grid --corner $$process --at vdd=$(HOLD_SUPPLIES) --at temp=$(HOLD_TEMPERATURES) \
	    -j $(RECORD_JOBS) --out $(BUILD)/hold-grid/$$process || status=1; \
	done; \
	$(PYTHON) tools/figures.py $(BUILD)/hold-grid c1 code c1_own code_own dvbl_min_mv dvbl_max_mv errors swing_per_lsb_mv || status=1; \
	exit $$status

# wordline-to-SAE window over 20 mismatch samples of the timing path (seeds 1 to 20), at tt
# with code 5 and at ss, 1.62 V, -40 C with code 11, the codes the model picks there
timing-mc:
	@status=0; \
	for corner in tt ss_trimmed; do \
	  signoff sim $(RECORDS) timing_path --corner $$corner --samples 20 -j $(RECORD_JOBS) --out $(BUILD)/timing-mc/$$corner || status=1; \
	  $(PYTHON) tools/figures.py $(BUILD)/timing-mc/$$corner window_ps open_ps line_ps wordline_peak --spread window_ps || status=1; \
	done; \
	exit $$status

# each block's shortest bench at the crossings of the supply, temperature and passive corners
crossings:
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(RECORDS) $$bench --corner $(CROSSING_CORNERS) -j $(RECORD_JOBS) --out $(BUILD)/crossings/$$bench || status=1; \
	done; \
	exit $$status

# offset of the sense amplifier and output latch, 20 mismatch samples at tt (kept out of CI)
sense-mc:
	$(PYTHON) tools/sense_mc.py --corner tt --samples 20 --out $(BUILD)/sense_mc

clean:
	rm -rf $(BUILD)
