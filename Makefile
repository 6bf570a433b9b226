SHELL := /bin/bash
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
export TMPDIR := /tmp
CROSSED_CORNERS := ss_hot ff_cold ff_cold_low ff_rc_high ss_rc_low
CROSSED_BENCHES := trim startup loop store wake step droop powerup
DATASHEET_RUNS := trim.tt trim.ss_cold trim.ff_hot wake.tt droop.tt step.tt noise.tt
DATASHEET_PLOTS := doc/trim.png doc/wake.png doc/droop.png doc/step.png

.PHONY: all gmid rtl layout cycle logic flow test unit signoff crossed plots layout-plots datasheet-runs datasheet-plots clean

all: gmid rtl cycle

gmid: build/gmid/.done

build/gmid/.done: tools/gmid.py
	$(PYTHON) tools/gmid.py build
	touch $@

rtl: build/rtl/sequencer.spice

build/rtl/sequencer.v: rtl/sequencer.sv rtl/synth.tcl
	mkdir -p build/rtl
	LIBERTY=$(LIBERTY) yosys -q -l build/rtl/synth.log -c rtl/synth.tcl

build/rtl/sequencer.spice: build/rtl/sequencer.v tools/netlist_spice.py
	$(PYTHON) tools/netlist_spice.py build/rtl/sequencer.v -o $@

layout: build/layout/hold.gds build/layout/buffer.gds

# magic leaves a failed script at its prompt, so a missing GDS is the error
build/layout/%.gds: layout/%.tcl layout/common.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		../../layout/$*.tcl > $*.log 2>&1 < /dev/null
	test -s $@ || { tail -n 20 build/layout/$*.log; exit 1; }

# the whole macro from reset through two stores, typical corner
cycle: rtl layout
	$(SIGNOFF) sim signoff/pomba.toml cycle --corner tt

# the sequencer's testbench and reset test, and its OpenROAD flow
logic: rtl
	$(PYTHON) bench/logic.py

flow: rtl
	$(PYTHON) flow/flow.py

test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -v

# the configurations run side by side, the macro's on most of the cores; SIGNOFF OPEN passes,
# because what fails there stands in signoff/pending
JOBS_pomba ?= 7
signoff: rtl layout
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	@mkdir -p build; for config in $(CONFIGS); do name=$$(basename $$config .toml); \
		jobs=$(JOBS_pomba); [ $$name = pomba ] || jobs=1; \
		( start=$$(date +%s); $(SIGNOFF) run -j $$jobs $$config > build/$$name.signoff.log 2>&1; \
		  echo $$? > build/$$name.signoff.code; echo $$(( $$(date +%s) - start )) > build/$$name.signoff.seconds ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do name=$$(basename $$config .toml); \
		cat build/$$name.signoff.log; echo "$$name: signoff run took $$(cat build/$$name.signoff.seconds) s"; \
		last=$$(tail -n 1 build/$$name.signoff.log); \
		case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
		[ "$$(cat build/$$name.signoff.code)" = 0 ] || status=1; \
	done; exit $$status

crossed: rtl layout
	for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
		$(SIGNOFF) sim bench/crossed.toml $$bench --corner $$corner --samples 0 | tee -a build/crossed.log; done; done

plots: gmid
	$(PYTHON) tools/gmid.py plot doc/gmid.png

layout-plots: doc/hold.png doc/buffer.png

# the buffer's denser drawing is rendered narrower to keep its PNG small
LAYOUT_WIDTH_buffer := 800
doc/%.png: build/layout/%.gds tools/layout_png.py
	$(KLAYOUT_PYTHON) tools/layout_png.py $< $@ --width $(or $(LAYOUT_WIDTH_$*),1000)

# datasheet runs outside CI, each in a folder of its own with its CPU time at the end of its log
AT_trim := --at temp=27 --at vdd=1.8
AT_wake := --at temp=27
AT_droop := --at temp=70
AT_step := --at temp=27
CONFIG_noise := bench/datasheet.toml

datasheet-runs: $(DATASHEET_RUNS:%=build/datasheet/%.log)

.SECONDEXPANSION:
build/datasheet/%.log: $$(wildcard bench/$$(basename $$*).sp bench/$$(basename $$*).py) $(wildcard ip/*.spice bench/*.spice) \
		bench/datasheet.toml signoff/pomba.toml build/rtl/sequencer.spice build/layout/hold.gds build/layout/buffer.gds
	mkdir -p build/datasheet
	TIMEFORMAT='cpu %U s user, %S s system, %R s wall'; \
	{ time $(SIGNOFF) sim -j 1 --out build/datasheet/$* $(or $(CONFIG_$(basename $*)),signoff/pomba.toml) \
		$(basename $*) --corner $(patsubst .%,%,$(suffix $*)) $(AT_$(basename $*)) > $@.partial 2>&1; } 2>> $@.partial \
		|| { cat $@.partial; exit 1; }
	mv $@.partial $@
	cat $@

datasheet-plots: $(DATASHEET_PLOTS) layout-plots

$(DATASHEET_PLOTS) &: tools/datasheet_plots.py $(filter-out build/datasheet/noise.%,$(DATASHEET_RUNS:%=build/datasheet/%.log))
	$(PYTHON) tools/datasheet_plots.py build/datasheet doc

clean:
	rm -rf build
