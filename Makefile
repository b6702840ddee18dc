# gwalia-flash

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/flash.toml

STUDIES := signoff/studies/studies.toml

.PHONY: all test test-scripts test-encoder convert-tt signoff preamp-dc th-corners latch-gain clean
.PHONY: convert-falling offset-k1-k4 crossings headroom offset-budget layout logic flow rate-sweep capture-ss-hot memory-duty

IMAGES := build/encoder.vvp build/encoder_replay.vvp

all: $(IMAGES) layout

# encoder images
build/encoder.vvp: rtl/encoder_cosim.sv rtl/encoder.sv
	@mkdir -p build
	iverilog -g2012 -Wall -Wno-timescale -s encoder_cosim -o $@ rtl/encoder_cosim.sv rtl/encoder.sv

# the RTL encoder on the thermometer words that a ramp deck records
build/encoder_replay.vvp: benches/encoder_replay.sv rtl/encoder.sv
	@mkdir -p build
	iverilog -g2012 -Wall -Wno-timescale -s encoder_replay -o $@ benches/encoder_replay.sv rtl/encoder.sv

build/encoder_tb.vvp: tests/encoder_tb.sv rtl/encoder.sv
	@mkdir -p build
	iverilog -g2012 -Wall -Wno-timescale -s encoder_tb -o $@ tests/encoder_tb.sv rtl/encoder.sv

# drawn blocks
PYTHON_EXE ?= python3
GDS := build/gds/comparator.gds build/gds/th.gds build/gds/ladder.gds build/gds/clockgen.gds
EXTRACTED := build/extracted/comparator.spice build/extracted/th.spice build/extracted/clockgen.spice
DRAWN := $(GDS) $(EXTRACTED)

layout: $(DRAWN)

build/gds/comparator.gds: layout/comparator.py layout/drawing.py
	$(PYTHON_EXE) layout/comparator.py $@

build/gds/th.gds: layout/th.py layout/drawing.py
	$(PYTHON_EXE) layout/th.py $@

build/gds/ladder.gds: layout/ladder.py layout/drawing.py
	$(PYTHON_EXE) layout/ladder.py $@

build/gds/clockgen.gds: layout/clockgen.py layout/drawing.py cells/clockgen.spice
	$(PYTHON_EXE) layout/clockgen.py $@

# extracted netlists with the fingers of each transistor merged, as the
# schematics hold them, for the converter's decks and the track-and-hold's
# and clock generator's own configurations; the slice's own configuration
# takes Magic's netlist as it comes, and the ladder has no transistor
build/extracted/%.spice: build/gds/%.gds scripts/merge_fingers.py layout/extraction.toml
	$(SIGNOFF) extract layout/extraction.toml $* --to build/extracted/magic
	$(PYTHON) scripts/merge_fingers.py build/extracted/magic/$*.spice -o $@

# unit tests
test: test-scripts test-encoder

test-scripts: build/encoder_replay.vvp
	$(PYTHON) -m pytest -q tests

test-encoder: build/encoder_tb.vvp
	vvp -n build/encoder_tb.vvp

# the converter at the typical corner, with its codes
# The codes are read from the ramp record, which only a finished transistor
# run writes, so a stale record can never be listed.
convert-tt: $(IMAGES) $(DRAWN)
	rm -f build/convert-tt/spec/convert/tt/ramp.txt
	-$(SIGNOFF) sim $(CONFIG) convert --corner tt -j 1 --out build/convert-tt
	$(PYTHON) scripts/ramp_codes.py build/convert-tt/spec/convert/tt/ramp.txt --start 42e-9 --list

# sign-off, every configuration; fails on SIGNOFF FAIL (exit 1) or ERROR (exit 2)
# The drawn blocks' own configurations run beside the converter's, which sets
# the time, and each one's output is printed when all have finished.
signoff: $(IMAGES) $(DRAWN)
	@mkdir -p build/signoff-logs
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > build/signoff-logs/$$name.log 2>&1; \
	    echo $$? > build/signoff-logs/$$name.status ) & \
	done; wait; \
	status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat build/signoff-logs/$$name.log; \
	  [ "$$(cat build/signoff-logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

# the encoder through the stock OpenROAD flow
flow:
	bash flow/run.sh build/flow

# encoder self-checking and reset benches
logic:
	bash benches/logic.sh build/logic

# preamplifier gain at threshold, comparators 4 and 7
preamp-dc: $(DRAWN)
	$(SIGNOFF) sim $(CONFIG) preamp_dc --corner tt --out build/preamp-dc

# track-and-hold settling with clocked comparators, every corner
th-corners: $(IMAGES) $(DRAWN)
	$(SIGNOFF) sim $(CONFIG) th_step --corner tt,ss_hot,ss_cold,ff_cold --out build/th-corners

# gain from the hold nodes to the latch inputs, comparators 4 and 7
latch-gain: $(IMAGES) $(DRAWN)
	$(SIGNOFF) sim $(CONFIG) latch_gain --corner tt,ss_hot --out build/latch-gain

# thresholds of a falling against a rising ramp, tt and ss_cold
convert-falling: $(IMAGES) $(DRAWN)
	-$(SIGNOFF) sim $(STUDIES) convert convert_falling --corner tt,ss_cold -j 4 --out build/convert-falling

# 5 mV decisions after full-scale opposite ones with CLK high 45 and 55
# percent, and the hold error with 45 percent, which shortens the recovery
memory-duty: $(IMAGES) $(DRAWN)
	-$(SIGNOFF) sim $(STUDIES) memory_duty45 memory_duty55 th_step_duty45 --corner ss_hot,ss_cold -j 6 --out build/memory-duty

# one-off mismatch runs at comparators 1 and 4
offset-k1-k4: $(DRAWN)
	$(SIGNOFF) sim $(STUDIES) offset_k1 offset_k4 --corner tt -j 6 --out build/offset-k1-k4

# block benches at the crossings of the ranges that the locked corners leave out
crossings: $(IMAGES) $(DRAWN)
	-$(SIGNOFF) sim $(STUDIES) th_step preamp_dc overdrive memory bias_trim bias_loop startup clockgen_phases \
	  --corner ff_hot_low,ss_bcs,ff_wcs -j 4 --out build/crossings
	-$(SIGNOFF) sim $(STUDIES) headroom --schematic --corner ff_hot_low,ss_bcs,ff_wcs -j 3 --out build/headroom-crossings

# comparator 7's offset with the mismatch of one group of devices at a time
offset-budget:
	CORES=6 scripts/offset_budget.sh build/offset-budget

# VDS over VDSAT of every preamplifier pair and tail device
headroom:
	-$(SIGNOFF) sim $(STUDIES) headroom --schematic --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out build/headroom

# highest clean rate at trim codes 0 and 7 at the four locked corners, by
# bisection from 300 to 600 MS/s (RATE_FLAGS=--schematic runs it on the schematics)
RATE_FLAGS ?=
rate-sweep: $(IMAGES) $(DRAWN)
	$(PYTHON) scripts/rate_sweep.py --corners tt,ss_hot,ss_cold,ff_cold --codes 0,7 --jobs 1 $(RATE_FLAGS) --out build/rate-sweep | tee build/rate-sweep.txt

# capture of vanishing inputs at ss_hot, with every case listed
capture-ss-hot: $(IMAGES) $(DRAWN)
	$(SIGNOFF) sim $(CONFIG) capture --corner ss_hot --out build/capture-ss-hot
	cat build/capture-ss-hot/spec/capture/ss_hot/command.log

clean:
	rm -rf build
