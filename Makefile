CELLS := opamp opamp1 opamp_b integrator1 integrator2 integrator3 integrator4 strongarm ladder dac_driver bias bias_b rc_timer chopper
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -q -x -n -s --rcfile xschem/xschemrc --tcl 'set undo_type memory'
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# kit and python packages for a fresh shell
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
KIT := $(PDK_ROOT)/$(PDK)
ifeq ($(wildcard $(KIT)/libs.tech/xschem/xschemrc),)
$(error no SKY130 kit at $(KIT): set PDK_ROOT to the folder that holds the kit and PDK to its name, sky130A)
endif
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlists test sim sim-transistors sim-second coefficients combiner fourth-order datasheet-plots
all: netlists $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# xschem comments out its top-level .subckt; the levels above include these files, so restore it
# xschem -q drops a device of a broken line without a word, so every netlist is counted
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc mk/netlist_check.py
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $*.spice.tmp $<
	sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/; /^\.end$$/d' $@.tmp > $@.checked
	rm -f $@.tmp
	python3 mk/netlist_check.py $< $@.checked
	mv $@.checked $@

# the integrators' netlists carry the amplifier
build/xschem/integrator1.spice: xschem/opamp1.sch xschem/opamp1.sym
build/xschem/integrator2.spice: xschem/opamp.sch xschem/opamp.sym
build/xschem/integrator3.spice: xschem/opamp_b.sch xschem/opamp_b.sym
build/xschem/integrator4.spice: xschem/opamp_b.sch xschem/opamp_b.sym

# Every configuration runs, side by side, and any failed one fails the target. Each run's
# output goes to its own log, printed whole once all have ended.
test: all
	$(PYTHON) -m pytest -q
	@mkdir -p build/test && rm -f build/test/*.log
	@pids=""; for config in $(CONFIGS); do \
		signoff run $$config > build/test/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	cat build/test/*.log; exit $$status

sim: all
	signoff sim signoff/adc.toml model_sine --corner tt

sim-transistors: all
	signoff sim signoff/adc.toml sine --corner tt

# a -2 dBFS tone near 21 kHz, whose harmonics up to the ninth fall in the band
sim-second: all
	signoff sim signoff/adc.toml sine_second --corner tt

coefficients: $(VENV)/installed
	$(PYTHON) model/coefficients.py --out doc/coefficients.rst

combiner: $(VENV)/installed
	$(PYTHON) model/weighted.py --out doc/combiner.rst

fourth-order: $(VENV)/installed
	$(PYTHON) model/fourth.py --out doc/fourth_order.rst

# doc/sndr_level.png and doc/offsets.png from the folders of the last signoff run of adc
datasheet-plots: $(VENV)/installed
	$(PYTHON) -m measure.datasheet build/signoff/adc/spec --out doc

include $(sort $(wildcard mk/*.mk))
