SIGNOFF ?= signoff
CONFIG := signoff/antslicer.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: channel typical cases crossings layout simulated rules logic reset-test flow cosim datasheet test-mode-sweep test-mode-long-stub test-mode-parted test-mode-legs unit signoff pending test clean

# whole channel at the typical corner
channel: simulated
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

typical: channel
	$(SIGNOFF) sim $(CONFIG) delay --corner tt
	$(SIGNOFF) sim $(CONFIG) power --corner tt

# line patterns of the benches
cases:
	$(PYTHON) benches/prbs.py --pattern 01010101111111000000 --rate 1.25e9 --output tests/cases/delay_pattern.sp
	$(PYTHON) benches/prbs.py --bits 210 --rate 1.25e9 --output tests/cases/channel_prbs7.sp
	$(PYTHON) benches/prbs.py --bits 210 --rate 2.5e9 --output tests/cases/channel_fast_prbs7.sp

# each block's shortest bench at the crossings of the ranges, outside CI; results in doc/crossings.rst
CROSSINGS := ff_hot_low ss_fast_passives ff_slow_passives ss_cold_vddd_high ss_cold_vdda_high ff_cold_vddd_high ff_cold_vdda_high
CROSSING_BENCHES := preamp noise injector delay divider ring_top ring burst

crossings: simulated cosim
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  ( for corner in $(CROSSINGS); do \
	      $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --samples 0 > build/crossings/$$bench.$$corner.log 2>&1; \
	    done ) & \
	done; wait
	@grep -h '^row ' $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench).$(corner).log))

# drawn cells, each placed by its own klayout script
DRAWN := preamp strongarm sr_latch
KLAYOUT ?= klayout
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	$(KLAYOUT) -zz -rd output=$@ -r $<

# drawn cells as the top-level benches simulate them: each cell's own configuration
# extracts it in Magic, and its parallel fingers are merged
simulated: $(DRAWN:%=build/simulated/%.spice)

build/simulated/%.spice: build/gds/%.gds layout/merge_fingers.py
	$(SIGNOFF) extract signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

# the kit's latch-up tie distance and wide-metal spacing, measured on every drawn cell
rules: layout
	$(PYTHON) layout/rules.py $(DRAWN:%=build/gds/%.gds)

# self-test logic in Icarus, and its OpenROAD flow at the slow and fast corners
logic:
	sh tests/logic/run.sh bist_tb failures

reset-test:
	sh tests/logic/run.sh reset_tb unknown_outputs

flow:
	sh flow/run.sh

# self-test runs outside CI, results in doc/self_test.rst
# the passing code of the self-test rows, and the codes next to it at tt
PASS_CODE := 24
test-mode-sweep: simulated cosim
	$(SIGNOFF) sim $(CONFIG) test_mode --corner tt --at code=22,25,26,27 --out build/signoff/test_mode_sweep

# a 10 cm open stub at the passing code
test-mode-long-stub: simulated cosim
	$(SIGNOFF) sim $(CONFIG) test_mode --corner tt --at code=$(PASS_CODE) --at stub_cm=10 --out build/signoff/test_mode_stub

# VDDA and VDDD at opposite ends of their range, each way, at ss_cold
test-mode-parted: simulated cosim
	$(SIGNOFF) sim $(CONFIG) test_mode --corner ss_cold --at code=$(PASS_CODE) --at vdd_logic=1.32 --out build/signoff/test_mode_vddd_high > build/signoff/test_mode_vddd_high.log 2>&1 & \
	$(SIGNOFF) sim $(CONFIG) test_mode --corner ss_cold --at code=$(PASS_CODE) --at vdd=1.32 --at vdd_logic=1.08 --out build/signoff/test_mode_vdda_high > build/signoff/test_mode_vdda_high.log 2>&1 & \
	wait
	@grep -h '^test_mode\|^row' build/signoff/test_mode_vddd_high.log build/signoff/test_mode_vdda_high.log

# the injector's source and sink legs 1 % apart each way, at ss_cold and ff_cold
test-mode-legs: simulated cosim
	sh benches/injector_legs.sh

# the logic's core for d_cosim, which every deck of the top cell loads
cosim: build/cosim/bist_cosim.vvp

build/cosim/bist_cosim.vvp: rtl/bist.sv
	@mkdir -p build/cosim
	iverilog -g2012 -s bist_cosim -o $@ $<

# datasheet curves from the last whole run
datasheet:
	$(PYTHON) doc/plots.py build/signoff/antslicer/spec

unit:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; only PASS and OPEN go on
signoff: layout simulated cosim
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  $(SIGNOFF) run $$config | tee build/signoff.log; \
	  echo "$$config: signoff run took $$(( $$(date +%s) - start )) s of wall time"; \
	  $(PYTHON) benches/runtime.py build/signoff/$$(basename $$config .toml) || exit 1; \
	  tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "$$config: not PASS or OPEN"; exit 1; }; \
	done

pending:
	@echo "signoff/pending, the figures not met yet and the parts not built:"
	@cat signoff/pending

test: unit rules signoff pending

clean:
	rm -rf build
