SIGNOFF ?= signoff
CONFIG  := signoff/putlock.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt slow_hot slow_cold fast_cold
CORNER  ?= tt
CONVERGED_RELTOL ?= 5e-4
CONVERGED_SOLVER ?= klu
WEAKTONE_DBFS ?= -40
WEAKTONE_OFFSET_MHZ ?= 0.4
CODE    ?=
JOBS    ?= $(shell nproc)
VENV    := build/venv
COUNTER := build/rtl/edge_counter_replay.vvp
CORE_GDS := build/layout/resonator.gds
CORE_SPICE := build/layout/resonator_extracted.spice
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# The command benches run python3 from PATH, so the venv comes first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup rtl unit arguments typical testmode trim model converged weaktone compare corners crossed core test clean

all: rtl

# SET-UP
setup: $(VENV)/.installed

$(VENV)/.installed:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir --disable-pip-version-check numpy scipy pytest
	touch $@

# RTL
rtl: $(COUNTER)

$(COUNTER): rtl/edge_counter.sv benches/edge_counter_replay.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s edge_counter_replay benches/edge_counter_replay.sv rtl/edge_counter.sv

# MEASUREMENT CODE
unit: setup rtl
	python3 -m pytest -q tests

# RUNS WHILE DESIGNING
arguments:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "error: CORNER=$(CORNER) is not one of: $(CORNERS)" >&2; exit 2 ;; esac
	@case "$(CODE)" in ""|[0-9]|1[0-5]) ;; *) echo "error: CODE=$(CODE) is not a trim code from 0 to 15" >&2; exit 2 ;; esac

# signoff sim exits 1 whenever a row misses, so these targets judge their own
# run by what it printed, and keep their results either way.
typical: rtl $(CORE_SPICE) setup
	-$(SIGNOFF) sim $(CONFIG) loop --corner tt --out build/typical
	@grep -q '^sndr_db = ' build/typical/spec/loop/tt/command.log || { echo "error: the loop run failed, see build/typical/spec/loop/tt" >&2; exit 1; }
	cp build/typical/spec/loop/tt/codes.txt build/typical/codes.txt
	@echo "codes: build/typical/codes.txt"

testmode: arguments rtl $(CORE_SPICE) setup
	-TRIM_CODE=$(CODE) $(SIGNOFF) sim $(CONFIG) testmode --corner $(CORNER) --out build/testmode
	@grep '^count = ' build/testmode/spec/testmode/$(CORNER)/command.log || { echo "error: the test-mode run failed, see build/testmode/spec/testmode/$(CORNER)" >&2; exit 1; }

# The tester's procedure: a four-step binary search on the counts that the model
# predicts, then one transistor test-mode run at the chosen code.
trim: arguments rtl $(CORE_SPICE) setup
	-$(SIGNOFF) sim $(CONFIG) testmode --corner $(CORNER) --out build/trim
	@grep -E '^(large_signal_ratio|trim_code|model_count|model_f_mhz|count|f_osc_mhz|freq_error_pct) = ' build/trim/spec/testmode/$(CORNER)/command.log || { echo "error: the trim run failed, see build/trim/spec/testmode/$(CORNER)" >&2; exit 1; }

# The model bench at one corner with nominal devices: its parameters, each with
# the run that made it, then SNDR, DR and IM3.
model: arguments rtl $(CORE_SPICE) setup
	-$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model
	@grep -q '^sndr_db = ' build/model/spec/model/$(CORNER)/command.log || { echo "error: the model run failed, see build/model/spec/model/$(CORNER)" >&2; exit 1; }
	@sed -n '/^corner /,$$p' build/model/spec/model/$(CORNER)/command.log

# The loop's full 800-sample record at a tighter tolerance, which the model is
# compared with; about 40 minutes on one core. At tt, reltol 5e-4, 1e-4 and 5e-5
# gave 51.88, 53.29 and 52.10 dB, within the scatter of one record, while at
# reltol 1e-4 slow_cold stops at a rising clock edge at 1.38 us with either
# solver (Design failures, Whole IP), so 5e-4 is the converged setting. At
# slow_cold it stopped too, at 1.28 to 1.38 us, with the tone at 40.6 MHz.
converged: arguments rtl $(CORE_SPICE) setup
	-PUTLOCK_RELTOL=$(CONVERGED_RELTOL) PUTLOCK_SOLVER=$(CONVERGED_SOLVER) PUTLOCK_TRTOL=7 PUTLOCK_LOOP_RECORD=800 $(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) --out build/converged/$(CORNER)
	@grep -E '^(trim_code|f_trim_mhz|tone_mhz|tone_dbfs|sndr_db|loop_k|power_mw) = ' build/converged/$(CORNER)/spec/loop/$(CORNER)/command.log
	@grep -q '^sndr_db = ' build/converged/$(CORNER)/spec/loop/$(CORNER)/command.log || { echo "error: the converged loop run failed, see build/converged/$(CORNER)" >&2; exit 1; }

# The loop's full record with a weak tone in the channel, 0.4 MHz above the
# trimmed centre, slow_hot unless CORNER is given. Where the tone sinks into the
# idle codes, the run prints a bound read at the tone's own frequency
# (tone_bound_dbfs) and no SNDR.
weaktone: CORNER := $(if $(filter environment,$(origin CORNER)),$(CORNER),slow_hot)
weaktone: arguments rtl $(CORE_SPICE) setup
	-PUTLOCK_LEVEL_DBFS=$(WEAKTONE_DBFS) PUTLOCK_TONE_OFFSET_MHZ=$(WEAKTONE_OFFSET_MHZ) PUTLOCK_LOOP_RECORD=800 $(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) --out build/weaktone/$(CORNER)
	@grep -E '^(trim_code|f_trim_mhz|tone_mhz|level_dbfs|tone_dbfs|tone_bound_dbfs|sndr_db|wall_seconds|cpu_seconds) = |^(tone lost|no SNDR|Error)' build/weaktone/$(CORNER)/spec/loop/$(CORNER)/command.log || true
	@grep -qE '^tone_(bound_)?dbfs = ' build/weaktone/$(CORNER)/spec/loop/$(CORNER)/command.log || { echo "error: the weak-tone loop run printed no tone level, see build/weaktone/$(CORNER)" >&2; exit 1; }

# The model on the converged record's code and tone, over 20 seeded records of
# the same length.
compare: converged
	-$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/compare/$(CORNER)
	python3 -m model.compare build/converged/$(CORNER)/spec/loop/$(CORNER) build/compare/$(CORNER)/spec/model/$(CORNER)/params.json

corners: rtl $(CORE_SPICE) setup
	-PUTLOCK_LOOP_RECORD=800 $(SIGNOFF) sim $(CONFIG) -j $(JOBS) loop testmode model trim resonator_cm cm_loop startup flash_offset flash_thresholds loop_delay dac_error dac_mismatch --out build/corners
	@echo "figures: build/corners/spec/table.md"

crossed: $(CORE_SPICE) setup
	-$(SIGNOFF) sim benches/crossed.toml -j $(JOBS) resonator_cm cm_loop startup flash_thresholds loop_delay dac_mismatch --samples 0 --out build/crossed
	@echo "figures: build/crossed/spec/table.md"

# RESONATOR LAYOUT
# DRC, LVS, extraction and the trim sweep of every code at every corner, then
# the loop at tt with the extracted resonator.
core: $(CORE_SPICE) rtl setup
	@status=0; $(SIGNOFF) run -j $(JOBS) signoff/resonator.toml || status=1; \
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --out build/core; \
	grep -q '^sndr_db = ' build/core/spec/loop/tt/command.log || { echo "error: the loop run failed, see build/core/spec/loop/tt" >&2; status=1; }; \
	exit $$status

# The kit's cell library writes each preprocessed cell to one fixed name in
# TMPDIR and deletes it after loading, so two layouts built at once from two
# checkouts can fail. Every build takes its own TMPDIR to avoid that.
$(CORE_GDS): layout/resonator.py ip/resonator.spice
	mkdir -p $(@D) build/tmp
	TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/resonator.py

# The netlist that every bench simulates: Magic's extraction (signoff extract,
# with the configuration's own netlist taken away) and its fingers merged
$(CORE_SPICE): $(CORE_GDS) layout/merge_fingers.py
	$(SIGNOFF) extract signoff/resonator.toml -D extracted= resonator
	python3 layout/merge_fingers.py build/extracted/resonator.spice $@

doc/resonator_layout.png: layout/resonator.py ip/resonator.spice
	mkdir -p build/tmp
	TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(KLAYOUT_PATH) RESONATOR_PNG=$@ klayout -zz -r layout/resonator.py

# SIGN-OFF
# The configurations run side by side, each into its own log, which is printed
# when both are done.
test: rtl unit $(CORE_SPICE)
	@mkdir -p build/test; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > build/test/$$name.log 2>&1; echo $$? > build/test/$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/test/$$name.log; \
	  [ "$$(cat build/test/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

clean:
	rm -rf build/rtl build/typical build/testmode build/trim build/model build/converged build/weaktone build/compare build/corners build/crossed build/layout build/extracted build/signoff build/tmp
