# zinc-trip: make targets (the specification's "Make targets", and the project's own)
SHELL      := /bin/bash
CONFIG     := signoff/zt_comp.toml
DUAL       := signoff/zt_dual.toml
SWEEP      := signoff/corners.toml
FIT        := signoff/model_fit.toml
CELLS      := zt_bias zt_preamp zt_d2s zt_outbuf zt_testmux zt_uvlo zt_hyst zt_ocen
NETLISTS   := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GDS        := build/gds/zt_preamp.gds
JOBS       ?= $(shell nproc)
BENCHES    := tpd preamp_ac noise offset zin idd ipd startup uvlo chain headroom tg hyst tpd_hys chatter
DUAL_BENCHES := dual_tpd dual_enoc dual_xtalk dual_idd dual_offset dual_startup
SEED       ?= 7
SAMPLES    ?= 50
MODE       ?=
HYS        ?= 11
TCLSH      ?= tclsh

.PHONY: all netlist typ dual corners mc ate core pictures model logic logic-check datasheet test signoff clean

all: netlist

netlist: $(NETLISTS)

# The drawn core: layout/zt_preamp.tcl draws it in Magic with the kit's generators and writes the
# GDS. Every target that simulates needs it, because signoff/zt_comp.toml simulates the extracted
# core (PL-3). The script runs in its own folder, so Magic's side files stay out of the project.
$(GDS): layout/zt_preamp.tcl
	@mkdir -p build/gds/run
	cd build/gds/run && OUT=../zt_preamp.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../../layout/zt_preamp.tcl </dev/null >../zt_preamp.log 2>&1
	@grep -q '^zt_preamp: wrote' build/gds/zt_preamp.log && test -s $@ || \
	  { echo "layout: $@ was not written (see build/gds/zt_preamp.log)"; rm -f $@; exit 1; }

# xschem writes one leaf netlist a cell; an empty HOME needs its .xschem folder first.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist: $@ has no .subckt line (see build/netlist/$*.log)"; exit 1; }

# Every bench at the typical corner, mismatch off; the figures as a table.
# Here and in corners, mc and ate, signoff's exit status (a failed run, a missed row) is kept
# past tee and stands once the Tcl script has printed and passed.
typ: netlist $(GDS)
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/signoff/typ | tee build/typ.log; \
	  status=$${PIPESTATUS[0]}; $(TCLSH) scripts/results.tcl build/typ.log && exit $$status

# zt_dual's benches at the typical corner, mismatch off.
dual: netlist $(GDS)
	signoff sim $(DUAL) $(DUAL_BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/signoff/dual_typ | tee build/dual_typ.log; \
	  status=$${PIPESTATUS[0]}; $(TCLSH) scripts/results.tcl build/dual_typ.log && exit $$status

# The designers' sweep: five processes at 1.62 and 1.98 V, -40 and 125 C (not a sign-off).
corners: netlist $(GDS)
	signoff sim $(SWEEP) $(BENCHES) --samples 0 -j $(JOBS) --out build/signoff/corners | tee build/corners.log; \
	  status=$${PIPESTATUS[0]}; $(TCLSH) scripts/results.tcl build/corners.log && exit $$status

# Offset under mismatch from one seed: the samples and their sigma.
mc: netlist $(GDS)
	@$(TCLSH) scripts/check_arg.tcl seed "$(SEED)"
	@$(TCLSH) scripts/check_arg.tcl samples "$(SAMPLES)"
	signoff sim $(CONFIG) offset --corner tt --samples $(SAMPLES) --seed $(SEED) -j $(JOBS) --out build/signoff/mc | tee build/mc.log; \
	  status=$${PIPESTATUS[0]}; $(TCLSH) scripts/mc_summary.tcl build/signoff/mc $(SAMPLES) && exit $$status

# The tester's view: MODE=offset prints both channels' trip points (zt_dual in offset test),
# MODE=gain the ATEST gain, MODE=hyst both thresholds and their difference at the code HYS (HYS1
# HYS0, default 11).
ate: netlist $(GDS)
	@$(TCLSH) scripts/check_arg.tcl mode "$(MODE)"
	@$(TCLSH) scripts/check_arg.tcl hys "$(HYS)"
	signoff sim $(if $(filter offset,$(MODE)),$(DUAL) dual_ate_offset,$(CONFIG) ate_$(MODE)) --corner tt --samples 0 -j $(JOBS) --out build/signoff/ate \
	  $(if $(filter hyst,$(MODE)),--at hys1=$(firstword $(subst 0,0 ,$(subst 1,1 ,$(HYS)))) --at hys0=$(lastword $(subst 0,0 ,$(subst 1,1 ,$(HYS))))) | tee build/ate.log; \
	  status=$${PIPESTATUS[0]}; $(TCLSH) scripts/ate_readout.tcl "$(MODE)" build/ate.log && exit $$status

# The drawn core alone: the GDS, then its sign-off (DRC in KLayout and Magic, netgen LVS against
# the xschem netlist, C-only extraction, the core_bw row at five corners).
core: netlist $(GDS)
	signoff run signoff/zt_preamp.toml

# The two pictures in doc/ (generated, committed): the zt_preamp sheet printed by xschem under
# Xvfb and cut to 16 colours, and the drawn core from its GDS (scripts/layout_png.py, KLayout).
pictures: $(GDS)
	@mkdir -p build/pictures "$${HOME:-/tmp}/.xschem"
	printf 'xschem load %s\nxschem zoom_full\nxschem print png %s 3000 1480\nxschem exit closewindow force\n' \
	  $(CURDIR)/xschem/zt_preamp.sch $(CURDIR)/build/pictures/zt_preamp_sch.png >build/pictures/print.tcl
	xvfb-run -a xschem --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0; set undo_type memory' \
	  --script build/pictures/print.tcl >build/pictures/xschem.log 2>&1
	convert build/pictures/zt_preamp_sch.png -colors 16 PNG8:doc/zt_preamp_sch.png
	klayout -zz -rd gds=$(GDS) -rd png=doc/zt_preamp_layout.png -r scripts/layout_png.py

# The model's fit: the transistors at the five corners (steps at 2, 5, 20 and 50 mV after earlier
# input, settled and held, ramps at 1 and 0.05 mV/ns, ATEST, wake-up; noise; zt_uvlo's thresholds;
# offset sigma from 50 fixed-seed samples), then model/fit.tcl rewrites model/params/CORNER.svh
# (generated, committed), then the check: the sign-off's model bench at tt, whose err10_pct and
# err10_settled_pct judge the parameters just written.
model: netlist $(GDS)
	@$(TCLSH) scripts/check_arg.tcl seed "$(SEED)"
	signoff sim $(FIT) model_fit noise uvlo hyst --samples 0 -j $(JOBS) --out build/signoff/model_fit | tee build/model_fit.log; \
	  test $${PIPESTATUS[0]} -eq 0
	signoff sim $(FIT) offset --samples 50 --seed $(SEED) -j $(JOBS) --out build/signoff/model_mc | tee build/model_mc.log; \
	  test $${PIPESTATUS[0]} -eq 0
	$(TCLSH) model/fit.tcl build/signoff/model_fit build/signoff/model_mc model/params
	signoff sim $(CONFIG) model model_modes --corner tt --samples 0 -j $(JOBS) --out build/signoff/model | tee build/model.log; \
	  status=$${PIPESTATUS[0]}; grep -E '^model tt: ' build/model.log | tr ',' '\n' | grep -E 'err10_pct|err10_settled_pct|ramp_err_pct|hyst_err_pct' && exit $$status

# zt_ctrl: the exhaustive bench on the RTL, then the OpenROAD flow in build/flow (timing at the slow
# and fast Liberty, DRC, Magic/netgen LVS, the bench on the gate netlist); build/flow/zt_ctrl.spice
# is the flow's netlist as SPICE, which the sign-off's rebuilt check compares with the committed
# spice/zt_ctrl.spice. `make logic` does the same and rewrites spice/zt_ctrl.spice (generated).
logic-check:
	flow/logic_bench.sh build/logic
	flow/run.sh build/flow

logic:
	flow/logic_bench.sh build/logic
	flow/run.sh build/flow spice/zt_ctrl.spice

# The datasheet, doc/datasheet.md and its plots (generated), from complete sign-off runs of zt_comp,
# the core and zt_dual: make datasheet RUN_NAME=S3 (RUN, CORE_RUN and DUAL_RUN default to the
# folders make test leaves).
RUN       ?= build/signoff/zt_comp
CORE_RUN  ?= build/signoff/zt_preamp
DUAL_RUN  ?= build/signoff/zt_dual
RUN_NAME  ?=
CORE_NAME ?= $(RUN_NAME)
DUAL_NAME ?= $(RUN_NAME)
datasheet:
	@test -n "$(RUN_NAME)" || { echo "make datasheet: RUN_NAME must name the run (e.g. RUN_NAME=S3)"; exit 1; }
	$(TCLSH) scripts/datasheet.tcl $(if $(NO_MODEL),--no-model) --core-name "$(CORE_NAME)" --dual-run $(DUAL_RUN) \
	  --dual-name "$(DUAL_NAME)" $(RUN) $(CORE_RUN) doc "$(RUN_NAME)"

# What CI runs: the Tcl tests beside the drawn core's sign-off and the logic's flow (for the
# rebuilt check), then the comparator's sign-off and zt_dual's, and the datasheet's generator on
# those runs (into build/, to show that it reruns; the committed sheet names the runs it came
# from). zt_dual's sign-off starts first, in the background, so that its runs fill the cores that
# the tests, the core, the logic's flow and zt_comp's faults leave idle (one after the other, S18
# took 29.3 min); the tests' log is printed when they end and zt_dual's once everything else has
# ended, and any step failing fails.
test: netlist $(GDS)
	@mkdir -p build
	signoff run $(DUAL) >build/zt_dual.log 2>&1 & dual=$$!; \
	  $(TCLSH) tests/all.tcl >build/tests.log 2>&1 & tests=$$!; \
	  $(MAKE) core && $(MAKE) logic-check; built=$$?; \
	  wait $$tests; tested=$$?; cat build/tests.log; \
	  test $$tested -eq 0 && test $$built -eq 0 && signoff run $(CONFIG); \
	  comp=$$?; wait $$dual; status=$$?; cat build/zt_dual.log; \
	  test $$comp -eq 0 && test $$status -eq 0
	$(TCLSH) scripts/datasheet.tcl --core-name CI --dual-run $(DUAL_RUN) --dual-name CI $(RUN) $(CORE_RUN) build/datasheet CI

clean:
	rm -rf build
