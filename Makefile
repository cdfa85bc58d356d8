# Return-link mixer

CONFIG ?= signoff/mixer.toml
CORNER ?= tt
BENCH ?= conversion
SWEEPS := build/sweeps
PYTHON_EXE ?= python3
JOBS ?= 2

.PHONY: help check bench test layout lef layout-plot symbol-testbench wire-loads signoff dtmos-sweep bias-track range-toggle loop-networks crossings mismatch model-corners noise-shares noise-low datasheet two-tone compression lo-drive if-response temperature power-up overdrive lo-tolerance clean

help:
	@echo "make bench BENCH=conversion CORNER=tt   one bench at one corner (signoff sim)"
	@echo "make check                              the tests, then the whole sign-off run"
	@echo "make test                               pytest of the measurement code"
	@echo "make layout                             draw the seven leaves and the macro into build/gds, its LEF into build/lef"
	@echo "make lef                                copy the macro's LEF from build/lef to layout/mixer.lef"
	@echo "make layout-plot                        pictures of the macro and the leaves in doc/"
	@echo "make symbol-testbench                   netlist xschem/mixer_tb.sch to build/xschem/mixer_tb.spice"
	@echo "make wire-loads                         capacitance of each net between blocks, macro against leaves"
	@echo "make signoff                            signoff run on every configuration in signoff/"
	@echo "make dtmos-sweep                        DTMOS gate voltage against size, fast_hot and slow_cold"
	@echo "make bias-track                         pair current against N x replica, fast_hot and slow_hot"
	@echo "make range-toggle                       gate and IF settling after RANGE edges, fast_hot and tt"
	@echo "make loop-networks                      bias loop margin with other networks on the RF pins, every corner"
	@echo "make crossings                          every row's bench at the crossing corners"
	@echo "make lo-tolerance                       LO tone of ten mismatch samples at reltol 1e-3, 1e-4 and 1e-5, tt, high range"
	@echo "make mismatch                           conversion on 30 fixed mismatch seeds at tt, both ranges"
	@echo "make two-tone                           IIP3 from tones at 403.0 and 403.2 MHz, tt and slow_hot, high range"
	@echo "make compression                        gain against RF power and the 1 dB point, every corner, both ranges"
	@echo "make lo-drive                           gain against LO drive, -6 to +6 dBm, tt, both ranges"
	@echo "make if-response                        gain against IF, 1 to 30 MHz, tt, both ranges"
	@echo "make temperature                        gain and power at every corner and at 0, 27 and 70 C, both ranges"
	@echo "make model-corners                      the Python model against the transistors, every corner, both ranges"
	@echo "make noise-shares                       output noise contributors at every corner, high range"
	@echo "make noise-low                          DSB noise estimate and its contributors at every corner, low range"
	@echo "make datasheet                          datasheet plots in doc/plots from the CSV files in build/sweeps"
	@echo "make power-up                           supply ramp from zero, settling and operating point, three corners"
	@echo "make overdrive                          -10 dBm RF tone at fast_hot, body current and recovery"

# One bench at one corner, on the drawn blocks that it reads
bench: layout $(if $(filter symbol_tb,$(BENCH)),symbol-testbench)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Every configuration in signoff/, the locked limits files aside
CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))

# Tests first, then the layout and the sign-off, whose exit status fails on FAIL or ERROR
check: test layout symbol-testbench signoff

test:
	python3 -m pytest -q

# Drawn blocks and the macro, which every sign-off run reads
layout:
	$(PYTHON_EXE) layout/core.py build/gds

# The committed abstract, which signoff/macro.toml compares with the one just built
lef: layout
	cp build/lef/mixer.lef layout/mixer.lef

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py --macro build/gds/mixer.gds doc/layout_macro.png
	$(PYTHON_EXE) layout/plot.py build/gds doc/layout_leaves.png

# Integrator's testbench, netlisted from the xschem schematic
# xschem creates and writes $$HOME/.xschem, so HOME is pointed into build/. It
# also exits 0 with a symbol missing, so the netlist is checked for the macro.
symbol-testbench:
	rm -rf build/xschem
	mkdir -p build/xschem
	HOME=$(CURDIR)/build/xschem xschem --rcfile xschem/xschemrc -n -s -q -x -r \
	  -o build/xschem --netlist_filename mixer_tb.spice xschem/mixer_tb.sch
	! grep -q "IS MISSING" build/xschem/mixer_tb.spice
	grep -q "^xdut .* mixer$$" build/xschem/mixer_tb.spice
	@echo "wrote build/xschem/mixer_tb.spice"

# Capacitance of each net between blocks on the macro's extraction and on its leaves
wire-loads: layout
	mkdir -p $(SWEEPS)
	signoff extract signoff/macro.toml mixer
	signoff extract signoff/mixer.toml rf_pair quad load bias replica if_buffer lo_coupling
	python3 -m returnlink.wires build/extracted circuits/mixer.spice | tee $(SWEEPS)/wire_loads.log

# Run every configuration, then fail if any one failed
signoff: layout symbol-testbench
	status=0; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

# Recorded sweeps, each log kept under build/sweeps
dtmos-sweep: layout
	mkdir -p $(SWEEPS)
	for corner in fast_hot slow_cold tt; do \
	  signoff sim $(CONFIG) dtmos_dc --corner $$corner || exit 1; \
	done 2>&1 | tee $(SWEEPS)/dtmos_dc.log

bias-track: layout
	mkdir -p $(SWEEPS)
	for corner in fast_hot slow_hot tt; do \
	  signoff sim $(CONFIG) bias_track --corner $$corner --at high_range=1 || exit 1; \
	  signoff sim $(CONFIG) bias_track --corner $$corner --at high_range=0 || exit 1; \
	done 2>&1 | tee $(SWEEPS)/bias_track.log

range-toggle: layout
	mkdir -p $(SWEEPS)
	for corner in fast_hot tt; do \
	  signoff sim $(CONFIG) range_toggle --corner $$corner || exit 1; \
	done 2>&1 | tee $(SWEEPS)/range_toggle.log

# Margin of the bias loop with the RF pins open, and with 2 pF and 10 pF from 50 ohm
loop-networks: layout
	mkdir -p $(SWEEPS)
	for network in 1 2 3; do \
	  signoff sim $(CONFIG) loop --corner tt,slow_cold,slow_hot,fast_hot --at rf_network=$$network \
	    --out build/sweeps/loop_network_$$network; \
	done 2>&1 | tee $(SWEEPS)/loop_networks.log; \
	grep -q "missed\|not measured" $(SWEEPS)/loop_networks.log && exit 1 || true

# Crossings, run once before the corners count as closed
CROSSINGS := cross_slow_cold_low cross_fast_hot_low_supply_low cross_fast_hot_low_supply_high cross_fast_hot_high

# Every corner runs, and the target fails at the end if any row was missed.
crossings: layout
	mkdir -p $(SWEEPS)
	for corner in $(CROSSINGS); do \
	  signoff sim sweeps/crossings.toml conversion dtmos noise loop --corner $$corner \
	    --out build/sweeps/crossings_$$corner; \
	  signoff sim sweeps/crossings.toml lo_leak --corner $$corner --samples 5 \
	    --out build/sweeps/crossings_lo_leak_$$corner; \
	done 2>&1 | tee $(SWEEPS)/crossings.log; \
	grep -q "missed\|not measured" $(SWEEPS)/crossings.log && exit 1 || true

# LO tone of the first ten mismatch samples, which hold the worst of 60, at three tolerances
lo-tolerance: layout
	mkdir -p $(SWEEPS)
	signoff sim $(CONFIG) lo_leak --corner tt --samples 10 --at high_range=1 --at lo_reltol=1e-3,1e-4,1e-5 \
	  -j $(JOBS) --out $(SWEEPS)/lo_tolerance 2>&1 | tee $(SWEEPS)/lo_tolerance.log

# Gain and power spread over 30 fixed mismatch seeds
mismatch: layout
	mkdir -p $(SWEEPS)
	signoff sim sweeps/mismatch.toml conversion --corner tt --out build/sweeps/mismatch \
	  2>&1 | tee $(SWEEPS)/mismatch.log

# Linearity and response sweeps, each leaving a log and a CSV in build/sweeps
# The table step fails on a missing or failed run, and its log then ends without the line that names the CSV.
LINEARITY := sweeps/linearity.toml
SWEEP_JOBS ?= 4
TONE_DBM := -40,-37.5,-35,-32.5,-30,-27.5,-25
COMPRESSION_DBM := -40,-35,-30,-27.5,-25,-22.5,-20,-17.5,-15,-12.5,-10,-7.5,-5
LO_DBM := -6,-4,-2,0,2,4,6
# RF for IFs of 1, 2, 5, 10, 15, 20, 25 and 30 MHz
IF_RF := 394e6,395e6,398e6,403e6,408e6,413e6,418e6,423e6
CORNERS := tt,slow_cold,slow_hot,fast_hot
TEMPERATURE_CORNERS := $(CORNERS),tt_0c,tt_27c,tt_70c

count = $(words $(subst $(comma), ,$(1)))
comma := ,

two-tone: layout
	mkdir -p $(SWEEPS)
	{ signoff sim $(LINEARITY) two_tone --corner tt,slow_hot --at high_range=1 --at ptone_dbm=$(TONE_DBM) \
	    -j $(SWEEP_JOBS) --out $(SWEEPS)/two_tone && \
	  python3 -m returnlink.linearity table two_tone $(SWEEPS)/two_tone $(SWEEPS)/two_tone.csv \
	    $$(( 2 * $(call count,$(TONE_DBM)) )); } 2>&1 | tee $(SWEEPS)/two_tone.log
	tail -n 1 $(SWEEPS)/two_tone.log | grep -q "^wrote .*rows$$"

compression: layout
	mkdir -p $(SWEEPS)
	{ signoff sim $(LINEARITY) sweep_conversion --corner $(CORNERS) --at high_range=1,0 --at prf_dbm=$(COMPRESSION_DBM) \
	    -j $(SWEEP_JOBS) --out $(SWEEPS)/compression && \
	  python3 -m returnlink.linearity table compression $(SWEEPS)/compression $(SWEEPS)/compression.csv \
	    $$(( 2 * $(call count,$(CORNERS)) * $(call count,$(COMPRESSION_DBM)) )); } 2>&1 | tee $(SWEEPS)/compression.log
	tail -n 1 $(SWEEPS)/compression.log | grep -q "^wrote .*rows$$"

lo-drive: layout
	mkdir -p $(SWEEPS)
	{ signoff sim $(LINEARITY) sweep_conversion --corner tt --at high_range=1,0 --at plo_dbm=$(LO_DBM) \
	    -j $(SWEEP_JOBS) --out $(SWEEPS)/lo_drive && \
	  python3 -m returnlink.linearity table lo_drive $(SWEEPS)/lo_drive $(SWEEPS)/lo_drive.csv \
	    $$(( 2 * $(call count,$(LO_DBM)) )); } 2>&1 | tee $(SWEEPS)/lo_drive.log
	tail -n 1 $(SWEEPS)/lo_drive.log | grep -q "^wrote .*rows$$"

if-response: layout
	mkdir -p $(SWEEPS)
	{ signoff sim $(LINEARITY) sweep_conversion --corner tt --at high_range=1,0 --at frf=$(IF_RF) \
	    -j $(SWEEP_JOBS) --out $(SWEEPS)/if_response && \
	  python3 -m returnlink.linearity table if_response $(SWEEPS)/if_response $(SWEEPS)/if_response.csv \
	    $$(( 2 * $(call count,$(IF_RF)) )); } 2>&1 | tee $(SWEEPS)/if_response.log
	tail -n 1 $(SWEEPS)/if_response.log | grep -q "^wrote .*rows$$"

temperature: layout
	mkdir -p $(SWEEPS)
	{ signoff sim $(LINEARITY) sweep_conversion --corner $(TEMPERATURE_CORNERS) --at high_range=1,0 \
	    -j $(SWEEP_JOBS) --out $(SWEEPS)/temperature && \
	  python3 -m returnlink.linearity table temperature $(SWEEPS)/temperature $(SWEEPS)/temperature.csv \
	    $$(( 2 * $(call count,$(TEMPERATURE_CORNERS)) )); } 2>&1 | tee $(SWEEPS)/temperature.log
	tail -n 1 $(SWEEPS)/temperature.log | grep -q "^wrote .*rows$$"

# Model against the transistors at every corner, in both ranges
model-corners: layout
	mkdir -p $(SWEEPS)
	signoff sim $(CONFIG) model --corner tt,slow_cold,slow_hot,fast_hot -j $(JOBS) --out $(SWEEPS)/model \
	  2>&1 | tee $(SWEEPS)/model.log
	python3 -m model.table $(SWEEPS)/model $(SWEEPS)/model.csv

# Noise contributors from the noise bench's post.log at each corner, mean of both held states
noise-shares: layout
	mkdir -p $(SWEEPS)
	signoff sim signoff/mixer.toml noise --corner tt,slow_cold,slow_hot,fast_hot -j $(JOBS) --out $(SWEEPS)/noise_shares
	python3 doc/plots.py noise-shares $(SWEEPS)/noise_shares $(SWEEPS)/noise_shares.csv

# DSB noise estimate and contributors at each corner in the low range, which has no limit
# sweeps/noise.toml gives the noise bench a second name that no row judges.
noise-low: layout
	mkdir -p $(SWEEPS)
	{ signoff sim sweeps/noise.toml noise_range --corner $(CORNERS) --at high_range=0 \
	    -j $(SWEEP_JOBS) --out $(SWEEPS)/noise_low && \
	  python3 doc/plots.py noise-shares --high-range 0 $(SWEEPS)/noise_low $(SWEEPS)/noise_shares_low.csv && \
	  python3 doc/plots.py noise-figure --high-range 0 $(SWEEPS)/noise_low $(SWEEPS)/noise_low.csv; } \
	  2>&1 | tee $(SWEEPS)/noise_low.log
	tail -n 1 $(SWEEPS)/noise_low.log | grep -q "^wrote .*noise_low.csv: $(call count,$(CORNERS)) corners$$"

# Plots only: the sweeps are their own targets, and a missing CSV file fails here
datasheet:
	python3 doc/plots.py draw --sweeps $(SWEEPS) --out doc/plots

# Supply ramp from zero in both ranges, LO off until the last 2 us
# Every run goes ahead, and the target fails at the end if any post failed.
power-up: layout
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
overdrive: layout
	mkdir -p $(SWEEPS)
	for range in 1 0; do \
	  echo "overdrive: corner fast_hot, high range $$range"; \
	  signoff sim sweeps/events.toml overdrive --corner fast_hot --at high_range=$$range \
	    --out $(SWEEPS)/overdrive_$$range || echo "overdrive range $$range failed"; \
	done 2>&1 | tee $(SWEEPS)/overdrive.log; \
	! grep -q "failed\|exited with" $(SWEEPS)/overdrive.log

clean:
	rm -rf build
