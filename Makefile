# gwalia-flash

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/flash.toml

.PHONY: all test test-scripts test-encoder convert-tt signoff preamp-dc th-corners latch-gain clean

all: build/encoder.vvp

# encoder images
build/encoder.vvp: rtl/encoder_cosim.sv rtl/encoder.sv
	@mkdir -p build
	iverilog -g2012 -Wall -Wno-timescale -s encoder_cosim -o $@ rtl/encoder_cosim.sv rtl/encoder.sv

build/encoder_tb.vvp: tests/encoder_tb.sv rtl/encoder.sv
	@mkdir -p build
	iverilog -g2012 -Wall -Wno-timescale -s encoder_tb -o $@ tests/encoder_tb.sv rtl/encoder.sv

# unit tests
test: test-scripts test-encoder

test-scripts:
	$(PYTHON) -m pytest -q tests

test-encoder: build/encoder_tb.vvp
	vvp -n build/encoder_tb.vvp

# the converter at the typical corner, with its codes
convert-tt: build/encoder.vvp
	$(SIGNOFF) sim $(CONFIG) convert --corner tt -j 1 --out build/convert-tt
	$(PYTHON) scripts/ramp_codes.py build/convert-tt/spec/convert/tt/ramp.txt --start 42e-9 --list

# sign-off, every configuration; fails on SIGNOFF FAIL (exit 1) or ERROR (exit 2)
signoff: build/encoder.vvp
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# preamplifier gain at threshold, comparators 4 and 7
preamp-dc:
	$(SIGNOFF) sim $(CONFIG) preamp_dc --corner tt --out build/preamp-dc

# track-and-hold settling with clocked comparators, every corner
th-corners:
	$(SIGNOFF) sim $(CONFIG) th_step --corner tt,ss_hot,ss_cold,ff_cold --out build/th-corners

# gain from the hold nodes to the latch nodes, comparators 4 and 7
latch-gain:
	$(SIGNOFF) sim $(CONFIG) latch_gain --corner tt,ss_hot --out build/latch-gain

clean:
	rm -rf build
