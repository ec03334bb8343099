SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/putlock.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
CODE    ?=
COUNTER := build/rtl/edge_counter_cosim.vvp

.PHONY: all rtl unit typical testmode corners test clean

all: rtl

# RTL
rtl: $(COUNTER)

$(COUNTER): rtl/edge_counter.sv benches/edge_counter_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s edge_counter_cosim benches/edge_counter_cosim.sv rtl/edge_counter.sv

# MEASUREMENT CODE
unit:
	$(PYTHON) -m pytest -q tests

# RUNS WHILE DESIGNING
typical: rtl
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --out build/typical
	cp build/typical/spec/loop/tt/codes.txt build/typical/codes.txt
	@echo "codes: build/typical/codes.txt"

testmode: rtl
	TRIM_CODE=$(CODE) $(SIGNOFF) sim $(CONFIG) testmode --corner $(CORNER) --out build/testmode

corners: rtl
	$(SIGNOFF) sim $(CONFIG) loop testmode trim resonator_cm cm_loop startup flash_offset loop_delay --out build/corners

# SIGN-OFF
test: rtl unit
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

clean:
	rm -rf build/rtl build/typical build/testmode build/corners build/signoff
