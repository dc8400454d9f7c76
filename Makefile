# LucidEcho LNA build
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
BUILD := build

LEAVES := le_stage le_fbbank le_bias le_ota le_hold
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
DRAWN := le_stage le_fbbank
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all deps netlists layout extracted layout-png antenna rtl bench-rtl logic logic-routed tt model flow flow-png test signoff bias-settle crossings wake-cases mismatch datasheet schematics clean

BENCHES := ac noise headroom stab start power wake sleep logic model flow

all: deps netlists layout extracted rtl bench-rtl

deps: $(BUILD)/deps.stamp

$(BUILD)/deps.stamp: requirements.txt
	@mkdir -p $(BUILD)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# The whole circuit at the typical corner, every bench, then the table of its rows. signoff sim
# exits non-zero on any missed row; the job fails on a row that gave no value or a miss that
# signoff/pending does not list, and passes on the listed misses, which it names.
TT_LOG := $(BUILD)/signoff/tt.log

tt: all
	@mkdir -p $(BUILD)/signoff
	signoff sim signoff/lucidecho.toml $(BENCHES) --corner tt --samples 0 --out $(BUILD)/signoff/tt \
		> $(TT_LOG) 2>&1; echo "signoff sim exit = $$?" >> $(TT_LOG)
	@grep -v '^ *note:' $(TT_LOG)
	cat $(BUILD)/signoff/tt/spec/table.md
	@grep -q '^row ' $(TT_LOG) || { echo "make tt: no row was judged" >&2; exit 1; }
	@! grep '^row [a-z0-9_]*, not measured' $(TT_LOG) || { echo "make tt: a row gave no value" >&2; exit 1; }
	@for row in $$(sed -n 's/^row \([a-z0-9_]*\), missed.*/\1/p' $(TT_LOG)); do \
		grep -q "^lucidecho:spec:$$row " signoff/pending || { echo "make tt: $$row missed, not in signoff/pending" >&2; exit 1; }; \
		echo "make tt: $$row missed at tt, listed in signoff/pending"; \
	done

# the model bench at the typical corner: block runs, the fit, the model against the transistors
model: all
	signoff sim signoff/lucidecho.toml model --corner tt --samples 0 --out $(BUILD)/signoff/model

# the controller through the stock OpenROAD flow, and its figures
flow:
	bash flow/run.sh

# the committed picture of the routed controller
flow-png: flow
	$(LAYOUT_PYTHON) layout/snapshot.py $(BUILD)/flow/results/ihp-sg13g2/le_ctrl/base/6_final.gds docs/le_ctrl_layout.png

netlists: $(NETLISTS)

# the drawn cells: one KLayout script a cell, placing the kit's PCells
layout: $(DRAWN:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: layout/%.py
	@mkdir -p $(BUILD)/gds
	$(LAYOUT_PYTHON) layout/$*.py $@

# Magic's extraction (signoff extract) with its parallel fingers merged, for the benches
.SECONDARY: $(DRAWN:%=$(BUILD)/extracted/%.spice)
extracted: $(DRAWN:%=$(BUILD)/extracted/%.merged.spice)

$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds $(BUILD)/xschem/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*

$(BUILD)/extracted/%.merged.spice: $(BUILD)/extracted/%.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@

# the kit's antenna deck on each drawn cell, one thread; a failed run or a missing report fails
ANTENNA_DECK := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
antenna: layout
	@mkdir -p $(BUILD)/antenna
	@for cell in $(DRAWN); do \
		rm -rf $(BUILD)/antenna/$$cell; \
		$(LAYOUT_PYTHON) $(ANTENNA_DECK) --path=$(BUILD)/gds/$$cell.gds --topcell=$$cell \
			--antenna_only --mp=1 --density_thr=1 --run_dir=$(BUILD)/antenna/$$cell \
			> $(BUILD)/antenna/$$cell.log 2>&1; rc=$$?; \
		report=$$(ls $(BUILD)/antenna/$$cell/*_antenna.lyrdb 2>/dev/null | head -n 1); \
		if [ -z "$$report" ]; then echo "antenna $$cell: no report, deck exit $$rc ($(BUILD)/antenna/$$cell.log)"; exit 1; fi; \
		n=$$(grep -c '<item>' $$report || true); \
		echo "antenna $$cell: violations = $$n, deck exit $$rc"; \
		if [ $$rc -ne 0 ] || [ $$n -ne 0 ]; then exit 1; fi; \
	done

# the committed pictures of the drawn cells
layout-png: layout
	for cell in $(DRAWN); do $(LAYOUT_PYTHON) layout/snapshot.py $(BUILD)/gds/$$cell.gds docs/$${cell}_layout.png || exit 1; done

# xschem writes the top level commented out; the sed makes it a real subcircuit
$(BUILD)/xschem/%.spice: design/xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		-o $(BUILD)/xschem -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
		$(BUILD)/xschem/$*.raw.spice > $@
	rm -f $(BUILD)/xschem/$*.raw.spice
	grep -q '^\.subckt $* ' $@

rtl: $(BUILD)/rtl/le_ctrl.vvp $(BUILD)/rtl/le_ctrl_gates.spice $(BUILD)/rtl/le_ctrl_routed.spice

# the co-simulation image; the gate netlist on the kit's cells for the sleep bench
$(BUILD)/rtl/le_ctrl.vvp: rtl/le_ctrl.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s le_ctrl -o $@ $<

$(BUILD)/rtl/le_ctrl_gates.spice: rtl/le_ctrl.sv rtl/synth.tcl rtl/gates_to_spice.py
	@mkdir -p $(BUILD)/rtl
	TMPDIR=/tmp yosys -q -c rtl/synth.tcl > $(BUILD)/rtl/synth.log
	$(PYTHON) rtl/gates_to_spice.py $(BUILD)/rtl/le_ctrl_gates.json $@

# four controllers in one image for the wake benches (d_cosim runs one image a run)
bench-rtl: $(BUILD)/rtl/le_ctrl_units.vvp

$(BUILD)/rtl/le_ctrl_units.vvp: benches/wake/le_ctrl_units.sv rtl/le_ctrl.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s le_ctrl_units -o $@ $^

# the routed netlist for the sleep bench: the flow (about a minute), read back onto the cells
$(BUILD)/rtl/le_ctrl_routed.spice: rtl/le_ctrl.sv rtl/routed.tcl rtl/gates_to_spice.py flow/run.sh \
		flow/config.mk flow/le_ctrl.sdc flow/keep.tcl flow/tracks.tcl flow/fastroute.tcl flow/post_cts.tcl
	@mkdir -p $(BUILD)/rtl
	bash flow/run.sh > $(BUILD)/rtl/flow_figures.log
	TMPDIR=/tmp yosys -q -c rtl/routed.tcl > $(BUILD)/rtl/routed.log
	$(PYTHON) rtl/gates_to_spice.py --routed $(BUILD)/rtl/le_ctrl_routed.json $@

# the controller's self-checking bench and its reset test, in Icarus
logic: $(BUILD)/rtl/le_ctrl_tb.vvp $(BUILD)/rtl/le_ctrl_reset_tb.vvp
	vvp -n $(BUILD)/rtl/le_ctrl_tb.vvp > $(BUILD)/rtl/bench.log
	vvp -n $(BUILD)/rtl/le_ctrl_reset_tb.vvp > $(BUILD)/rtl/reset.log
	@grep -h -E '^(failures|reset_unknowns) = ' $(BUILD)/rtl/bench.log $(BUILD)/rtl/reset.log
	@grep -q '^failures = ' $(BUILD)/rtl/bench.log && grep -q '^reset_unknowns = ' $(BUILD)/rtl/reset.log

# The same bench and reset test on the flow's routed netlist (make flow first; the flow's
# script runs this after routing). The kit's cell models lose their specify blocks, which
# Icarus refuses; their timing checks' delayed inputs become the inputs themselves. The delay
# cells keep their shortest delay at the fast corner, since the sleep gate's order of events
# rests on them; every other cell switches in zero time.
ROUTED := $(BUILD)/flow/results/ihp-sg13g2/le_ctrl/base/6_final.v
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

logic-routed: $(BUILD)/rtl/cells_functional.v
	@test -f $(ROUTED) || { echo "logic-routed: no routed netlist, run make flow" >&2; exit 1; }
	$(PYTHON) rtl/routed_flops.py $(ROUTED) $(BUILD)/rtl/routed_flops.svh
	iverilog -g2012 -DROUTED -I$(BUILD)/rtl -o $(BUILD)/rtl/routed_tb.vvp rtl/le_ctrl_tb.sv \
		$(ROUTED) $(BUILD)/rtl/cells_functional.v $(CELL_MODELS)/sg13g2_udp.v
	iverilog -g2012 -o $(BUILD)/rtl/routed_reset_tb.vvp rtl/le_ctrl_reset_tb.sv \
		$(ROUTED) $(BUILD)/rtl/cells_functional.v $(CELL_MODELS)/sg13g2_udp.v
	vvp -n $(BUILD)/rtl/routed_tb.vvp > $(BUILD)/rtl/routed_bench.log
	vvp -n $(BUILD)/rtl/routed_reset_tb.vvp > $(BUILD)/rtl/routed_reset.log
	@sed -n 's/^failures = /routed_failures = /p' $(BUILD)/rtl/routed_bench.log
	@sed -n 's/^reset_unknowns = /routed_reset_unknowns = /p' $(BUILD)/rtl/routed_reset.log
	@grep -q '^failures = ' $(BUILD)/rtl/routed_bench.log && grep -q '^reset_unknowns = ' $(BUILD)/rtl/routed_reset.log

$(BUILD)/rtl/cells_functional.v: $(CELL_MODELS)/sg13g2_stdcell.v
	@mkdir -p $(BUILD)/rtl
	sed -e '/^[[:space:]]*specify/,/^[[:space:]]*endspecify/d' -e 's/delayed_\([A-Z0-9_]*\)/\1/g' \
		-e '/^module sg13g2_dlygate4sd1_1 /,/^endmodule/s/buf (X, A);/buf #0.08 (X, A);/' \
		-e '/^module sg13g2_dlygate4sd2_1 /,/^endmodule/s/buf (X, A);/buf #0.12 (X, A);/' \
		-e '/^module sg13g2_dlygate4sd3_1 /,/^endmodule/s/buf (X, A);/buf #0.24 (X, A);/' $< > $@
	test $$(grep -c 'buf #0' $@) = 3

$(BUILD)/rtl/le_ctrl_tb.vvp: rtl/le_ctrl_tb.sv rtl/le_ctrl.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $^

$(BUILD)/rtl/le_ctrl_reset_tb.vvp: rtl/le_ctrl_reset_tb.sv rtl/le_ctrl.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $^

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/lucidecho.toml

# the corner crossings, once outside CI: four runs at a time, the sleep bench last
crossings: all
	rm -rf $(BUILD)/crossings
	mkdir -p $(BUILD)/crossings
	for phase in first last; do \
		$(PYTHON) sweeps/crossings.py --runs $$phase | xargs -P 4 -L 1 sh -c \
			'out=$(BUILD)/crossings/$$0_$$1; start=$$(date +%s); \
			signoff sim sweeps/crossings.toml $$0 --corner $$1 --samples 0 --out $$out > $$out.log 2>&1; \
			echo "exit = $$? start = $$start end = $$(date +%s)" >> $$out.log; \
			mkdir -p $$out; mv $$out.log $$out/sim.log; tail -n 1 $$out/sim.log | sed "s/^/$$0 $$1: /"' \
			|| exit 1; \
	done
	$(PYTHON) sweeps/crossings.py docs/crossings_results.md

# le_bias's settling after a sleep (benches/blocks/le_bias_settle.sp), every corner and
# setting, two runs at a time: the deck rewritten with each corner's libraries, supply,
# temperature and setting. A run that prints no figure fails.
SETTLE_tt := tt typ 1.2 27
SETTLE_ss_cold := ss wcs 1.14 0
SETTLE_ss_hot := ss wcs 1.14 85
SETTLE_ff_hot := ff bcs 1.32 85
SETTLE_ss_hot_bcs := ss bcs 1.14 85
OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi

bias-settle: netlists extracted
	rm -rf $(BUILD)/bias_settle
	mkdir -p $(BUILD)/bias_settle
	printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\n' > $(BUILD)/bias_settle/.spiceinit
	for model in psp103 psp103_nqs r3_cmc mosvar; do \
		echo "osdi $(OSDI)/$$model.osdi" >> $(BUILD)/bias_settle/.spiceinit; done
	($(foreach c,$(CORNERS),$(foreach s,0 1,echo $(c) $(s) $(SETTLE_$(c));))) | xargs -P 2 -L 1 sh -c \
		'deck=$(BUILD)/bias_settle/le_bias_settle_$$0_$$1.sp; \
		sed -e "s/ mos_tt$$/ mos_$$2/" -e "s/ dio_tt$$/ dio_$$2/" -e "s/ res_typ$$/ res_$$3/" \
			-e "s/ cap_typ$$/ cap_$$3/" -e "s/^\.param vdd=1\.2$$/.param vdd=$$4/" \
			-e "s/^\.temp 27$$/.temp $$5/" -e "s/^\.param sel50=0$$/.param sel50=$$1/" \
			benches/blocks/le_bias_settle.sp > $$deck; \
		SPICE_USERINIT_DIR=$(BUILD)/bias_settle ngspice -b $$deck > $${deck%.sp}.log 2>&1; \
		if [ $$? -ne 0 ] || grep -q " = $$" $${deck%.sp}.log || ! grep -q "^g_reconnect_mv = ." $${deck%.sp}.log; then \
			echo "$$0 $$1: failed ($${deck%.sp}.log)"; exit 255; fi; \
		grep -E "^[a-z0-9_]+ = " $${deck%.sp}.log | sed "s/^/$$0 sel50=$$1 /"'

# wake cases outside CI: CLK at 10, 20 and 40 MHz, a setting changed in sleep with CLK stopped,
# at 10 and at 20 MHz; every corner,
# four runs at a time
WAKE_CASES := wake_10mhz wake_setting
CORNERS := tt ss_cold ss_hot ff_hot ss_hot_bcs

wake-cases: all
	rm -rf $(BUILD)/wake_cases
	mkdir -p $(BUILD)/wake_cases
	for bench in $(WAKE_CASES); do for corner in $(CORNERS); do echo $$bench $$corner; done; done | \
		xargs -P 4 -L 1 sh -c 'signoff sim sweeps/wake_cases.toml $$0 --corner $$1 --samples 0 \
			--out $(BUILD)/wake_cases/$$0_$$1 > $(BUILD)/wake_cases/$$0_$$1.log 2>&1; \
			echo "$$0 $$1: exit $$?"'
	$(PYTHON) sweeps/cases.py wake $(BUILD)/wake_cases docs/wake_cases_results.md

# the ac bench over the same 16 mismatch samples on the merged netlist and on Magic's
mismatch: all
	rm -rf $(BUILD)/mismatch
	signoff sim signoff/lucidecho.toml ac --corner tt --samples 16 -j 4 --out $(BUILD)/mismatch/merged > $(BUILD)/mismatch_merged.log 2>&1 || true
	signoff sim sweeps/mismatch_fingers.toml ac --corner tt --samples 16 -j 4 --out $(BUILD)/mismatch/fingers > $(BUILD)/mismatch_fingers.log 2>&1 || true
	$(PYTHON) sweeps/cases.py mismatch $(BUILD)/mismatch docs/mismatch_results.md

# the datasheet from a finished run of signoff/lucidecho.toml; RUN_NAME names that run
RUN ?= $(BUILD)/signoff/lucidecho
SCHEMATICS := $(LEAVES:%=docs/schematics/%.svg)

datasheet: deps $(SCHEMATICS)
	@test -n "$(RUN_NAME)" || { echo 'make datasheet needs RUN_NAME="the run'"'"'s name"' >&2; exit 1; }
	$(PYTHON) docs/datasheet.py $(RUN) --run "$(RUN_NAME)"

schematics: $(SCHEMATICS)

# each leaf as xschem prints it, light colours, the whole sheet in view
docs/schematics/%.svg: design/xschem/%.sch
	@mkdir -p docs/schematics $(HOME)/.xschem
	xschem -x -q --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set dark_colorscheme 0' \
		--command 'xschem build_colors; xschem zoom_full; xschem zoom_out; xschem print svg $@.tmp; xschem exit closewindow' $<
	sed '1a <!-- generated by xschem from $< (make schematics) -->' $@.tmp > $@
	rm -f $@.tmp
	grep -q '^<svg' $@

clean:
	rm -rf $(BUILD)
