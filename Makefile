CELLS := opamp opamp1 integrator1 integrator2 strongarm ladder dac_driver bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -q -x -n -s --rcfile xschem/xschemrc --tcl 'set undo_type memory'
PYTHON ?= python3

.PHONY: all netlists test sim coefficients
all: netlists

netlists: $(NETLISTS)

# xschem comments out its top-level .subckt; the levels above include these files, so restore it
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $*.spice.tmp $< >/dev/null
	sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/; /^\.end$$/d' $@.tmp > $@
	rm -f $@.tmp

# the integrators' netlists carry the amplifier
build/xschem/integrator1.spice: xschem/opamp1.sch xschem/opamp1.sym
build/xschem/integrator2.spice: xschem/opamp.sch xschem/opamp.sym

test: all
	$(PYTHON) -m pytest -q
	signoff run signoff/adc.toml

sim: all
	signoff sim signoff/adc.toml sine --corner tt

coefficients:
	$(PYTHON) model/coefficients.py --out doc/coefficients.rst

include $(sort $(wildcard mk/*.mk))
