# LucidEcho LNA build
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
BUILD := build

LEAVES := le_stage le_fbbank le_bias le_ota le_hold
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists rtl test signoff tt sweeps clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem writes the top level commented out; the sed makes it a real subcircuit
$(BUILD)/xschem/%.spice: design/xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		-o $(BUILD)/xschem -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
		$(BUILD)/xschem/$*.raw.spice > $@
	rm -f $(BUILD)/xschem/$*.raw.spice
	grep -q '^\.subckt $* ' $@

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/lucidecho.toml

clean:
	rm -rf $(BUILD)
