# Return-link mixer

CONFIG ?= signoff/mixer.toml
CORNER ?= tt
BENCH ?= conversion
SWEEPS := build/sweeps

.PHONY: help check bench test signoff dtmos-sweep bias-track range-toggle crossings clean

help:
	@echo "make bench BENCH=conversion CORNER=tt   one bench at one corner (signoff sim)"
	@echo "make check                              the tests, then the whole sign-off run"
	@echo "make test                               pytest of the measurement code"
	@echo "make signoff                            the whole sign-off run"
	@echo "make dtmos-sweep                        DTMOS gate voltage against size, fast_hot and slow_cold"
	@echo "make bias-track                         pair current against N x replica, fast_hot and slow_hot"
	@echo "make range-toggle                       gate and IF settling after RANGE edges, fast_hot and tt"

# One bench at one corner
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Tests first, then the sign-off, whose exit status fails on FAIL or ERROR
check: test signoff

test:
	python3 -m pytest -q

signoff:
	signoff run $(CONFIG)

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

clean:
	rm -rf build
