# Return-link mixer

CONFIG ?= signoff/mixer.toml
CORNER ?= tt
BENCH ?= conversion
SWEEPS := build/sweeps
PYTHON_EXE ?= python3

.PHONY: help check bench test layout layout-plot signoff dtmos-sweep bias-track range-toggle loop-networks crossings mismatch power-up overdrive clean

help:
	@echo "make bench BENCH=conversion CORNER=tt   one bench at one corner (signoff sim)"
	@echo "make check                              the tests, then the whole sign-off run"
	@echo "make test                               pytest of the measurement code"
	@echo "make layout                             draw rf_pair, quad and load into build/gds"
	@echo "make layout-plot                        picture of the drawn core in doc/layout_core.png"
	@echo "make signoff                            signoff run on every configuration in signoff/"
	@echo "make dtmos-sweep                        DTMOS gate voltage against size, fast_hot and slow_cold"
	@echo "make bias-track                         pair current against N x replica, fast_hot and slow_hot"
	@echo "make range-toggle                       gate and IF settling after RANGE edges, fast_hot and tt"
	@echo "make loop-networks                      bias loop margin with other networks on the RF pins, every corner"
	@echo "make crossings                          every row's bench at the crossing corners"
	@echo "make mismatch                           conversion on 30 fixed mismatch seeds at tt, both ranges"
	@echo "make power-up                           supply ramp from zero, settling and operating point, three corners"
	@echo "make overdrive                          -10 dBm RF tone at fast_hot, body current and recovery"

# One bench at one corner
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Every configuration in signoff/, the locked limits files aside
CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))

# Tests first, then the layout and the sign-off, whose exit status fails on FAIL or ERROR
check: test layout signoff

test:
	python3 -m pytest -q

# Drawn blocks, which every sign-off run reads
layout:
	$(PYTHON_EXE) layout/core.py build/gds

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/gds doc/layout_core.png

# Run every configuration, then fail if any one failed
signoff: layout
	status=0; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

# Recorded sweeps, each log kept under build/sweeps
dtmos-sweep:
	mkdir -p $(SWEEPS)
	for corner in fast_hot slow_cold tt; do \
	  signoff sim $(CONFIG) dtmos_dc --corner $$corner || exit 1; \
	done 2>&1 | tee $(SWEEPS)/dtmos_dc.log

bias-track:
	mkdir -p $(SWEEPS)
	for corner in fast_hot slow_hot tt; do \
	  signoff sim $(CONFIG) bias_track --corner $$corner --at high_range=1 || exit 1; \
	  signoff sim $(CONFIG) bias_track --corner $$corner --at high_range=0 || exit 1; \
	done 2>&1 | tee $(SWEEPS)/bias_track.log

range-toggle:
	mkdir -p $(SWEEPS)
	for corner in fast_hot tt; do \
	  signoff sim $(CONFIG) range_toggle --corner $$corner || exit 1; \
	done 2>&1 | tee $(SWEEPS)/range_toggle.log

# Margin of the bias loop with the RF pins open, and with 2 pF and 10 pF from 50 ohm
loop-networks:
	mkdir -p $(SWEEPS)
	for network in 1 2 3; do \
	  signoff sim $(CONFIG) loop --corner tt,slow_cold,slow_hot,fast_hot --at rf_network=$$network \
	    --out build/sweeps/loop_network_$$network; \
	done 2>&1 | tee $(SWEEPS)/loop_networks.log; \
	grep -q "missed\|not measured" $(SWEEPS)/loop_networks.log && exit 1 || true

# Crossings, run once before the corners count as closed
CROSSINGS := cross_slow_cold_low cross_fast_hot_low_supply_low cross_fast_hot_low_supply_high cross_fast_hot_high

# Every corner runs, and the target fails at the end if any row was missed.
crossings:
	mkdir -p $(SWEEPS)
	for corner in $(CROSSINGS); do \
	  signoff sim sweeps/crossings.toml conversion dtmos noise loop --corner $$corner \
	    --out build/sweeps/crossings_$$corner; \
	  signoff sim sweeps/crossings.toml lo_leak --corner $$corner --samples 5 \
	    --out build/sweeps/crossings_lo_leak_$$corner; \
	done 2>&1 | tee $(SWEEPS)/crossings.log; \
	grep -q "missed\|not measured" $(SWEEPS)/crossings.log && exit 1 || true

# Gain and power spread over 30 fixed mismatch seeds
mismatch:
	mkdir -p $(SWEEPS)
	signoff sim sweeps/mismatch.toml conversion --corner tt --out build/sweeps/mismatch \
	  2>&1 | tee $(SWEEPS)/mismatch.log

# Supply ramp from zero in both ranges, LO off until the last 2 us
# Every run goes ahead, and the target fails at the end if any post failed.
power-up:
	mkdir -p $(SWEEPS)
	for corner in tt slow_cold fast_hot; do \
	  for range in 1 0; do \
	    echo "power_up: corner $$corner, high range $$range"; \
	    signoff sim sweeps/events.toml power_up --corner $$corner --at high_range=$$range \
	      --out $(SWEEPS)/power_up_$${corner}_$$range || echo "power_up $$corner range $$range failed"; \
	  done; \
	done 2>&1 | tee $(SWEEPS)/power_up.log; \
	! grep -q "failed\|exited with" $(SWEEPS)/power_up.log

# -10 dBm RF tone from 30 to 40 us at fast_hot, LO running, in both ranges
overdrive:
	mkdir -p $(SWEEPS)
	for range in 1 0; do \
	  echo "overdrive: corner fast_hot, high range $$range"; \
	  signoff sim sweeps/events.toml overdrive --corner fast_hot --at high_range=$$range \
	    --out $(SWEEPS)/overdrive_$$range || echo "overdrive range $$range failed"; \
	done 2>&1 | tee $(SWEEPS)/overdrive.log; \
	! grep -q "failed\|exited with" $(SWEEPS)/overdrive.log

clean:
	rm -rf build
