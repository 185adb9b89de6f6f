# breve-telemetry: the user's verbs. Every simulation goes through `signoff`, the project's sign-off command,
# which supplies the kit's models at each corner; only its SIGNOFF PASS is signed off.
SHELL   := /bin/bash
CONFIG  := signoff/breve.toml
CORNER  ?= slow_1v14_m20
TYP     := typ_1v20_27
VVP     := build/logic/sar.vvp
RTL     := rtl/sar_ctrl.sv rtl/sar_cosim.sv
GDS     := build/layout/cdac_core.gds
CORECFG := signoff/cdac_core.toml
COMPGDS := build/layout/comp_pre.gds build/layout/comp_latch.gds
COMPCFG := signoff/comp.toml
SWGDS   := build/layout/sw_in.gds build/layout/vin_cap.gds
SWCFG   := signoff/sw_in.toml
DRAWN   := $(GDS) $(COMPGDS) $(SWGDS)
PYTHON_EXE ?= python3
MODEL   := build/model/tb_model
LBENCH  := build/model/tb_logic
VFLAGS  := --binary --timing -Wall -Irtl

.PHONY: all build typ corners wake test check pending clean help logic-reset logic-release logic-flow plots crossings source-impedance layout drc lvs pex
.PHONY: model linearity logic logic-bench

help:
	@echo "make typ                      whole converter at typical on the six-level staircase: codes and errors"
	@echo "make corners CORNER=NAME      the same at a corner (typ_1v20_27, slow_1v14_m20, fast_1v26_110)"
	@echo "make wake [CORNER=NAME]       power-down release and the first conversions"
	@echo "make test                     the tcltest suite of the measurements"
	@echo "make layout                   the drawn blocks from the kit's PCells: $(DRAWN)"
	@echo "make drc | lvs | pex          the drawn blocks through signoff: DRC errors, LVS match, extracted netlists"
	@echo "make model                    the real-number model at typical: block runs, then SNDR of a 1024-point sine"
	@echo "make linearity                DNL and INL from a 256-hit-a-code model ramp, three mismatch samples: doc/linearity.md"
	@echo "make logic                    the logic bench around the model, the reset and release tests, the OpenROAD flow"
	@echo "make logic-bench              the self-checking logic bench alone: conversions and failures"
	@echo "make logic-reset              reset test of the SAR logic in Icarus: unknown output bits"
	@echo "make logic-release            PD and RST_N released at every clock phase (design review R8)"
	@echo "make logic-flow               the SAR logic through the kit's OpenROAD flow: slack, violations, area, cells"
	@echo "make check                    build, tests, signoff run on each configuration, then signoff/pending"
	@echo "make plots                    doc/*.png from the records of the last make check (needs matplotlib)"
	@echo "make crossings                each block's shortest benches at the crossings of the ranges: doc/crossings.md"
	@echo "make source-impedance         the source resistance that VIN needs, swept at three corners: doc/source_impedance.md"

all build: $(VVP) $(DRAWN) $(MODEL) $(LBENCH)

# The SAR logic for ngspice's d_cosim (Icarus, simulation="ivlng"), built from source.
$(VVP): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

# Every simulation of the converter takes the drawn blocks' extracted netlists, so their layouts come first. Each
# target says what it runs and what that took on this machine, runs signoff sim into its own folder, then prints a
# table a run (a clock rate, or a wake input) from the records there (meas/table.tcl); it fails as signoff sim does,
# or when a table can't be read.
# What each took, measured on this machine while other runs shared it (/usr/bin/time around the target):
TIME_TYP     := It took 14.0 min of wall time and 1 635 CPU-s on this machine, shared (make typ, commit dcb6abf).
TIME_CORNERS := It took 13.5 min of wall time and 1 594 CPU-s at fast_1v26_110 on this machine, shared (make corners, commit 6e51263).
TIME_WAKE    := It took 6.9 min of wall time and 783 CPU-s at slow_1v14_m20 on this machine, shared (make wake, commit 6e51263).
define sim_table
	@status=0; signoff sim $(CONFIG) $(1) --corner $(2) -j 2 --out $(3) || status=$$?; \
	echo "== $(1) at $(2), from the records in $(3)/spec/$(1)"; \
	tclsh meas/table.tcl $(1) $(3) || status=1; exit $$status
endef

typ: $(VVP) $(DRAWN)
	@echo "make typ: the whole converter (transistors, drawn blocks extracted) on the six-level staircase at"
	@echo "  $(TYP), at 96 MHz and at 120 MHz (the stretch row), two ngspice runs side by side."
	@echo "  $(TIME_TYP)"
	$(call sim_table,staircase,$(TYP),build/typ)

corners: $(VVP) $(DRAWN)
	@echo "make corners: the whole converter (transistors, drawn blocks extracted) on the six-level staircase at"
	@echo "  $(CORNER), at 96 MHz (and at 120 MHz at typ_1v20_27, where the stretch row runs it)."
	@echo "  $(TIME_CORNERS)"
	$(call sim_table,staircase,$(CORNER),build/corners/$(CORNER))

wake: $(VVP) $(DRAWN)
	@echo "make wake: power-down release of the whole converter (transistors, drawn blocks extracted), VCM from 0 V,"
	@echo "  and its eight conversions at $(CORNER), input at code 1023 and at code 0, two ngspice runs side by side."
	@echo "  $(TIME_WAKE)"
	$(call sim_table,wake,$(CORNER),build/wake/$(CORNER))

test:
	tclsh tests/all.tcl

# --- The real-number model (model/breve_model.sv around rtl/sar_ctrl.sv) in Verilator, built from source ---

$(MODEL): model/tb_model.sv model/breve_model.sv rtl/sar_ctrl.sv
	@mkdir -p $(dir $@)
	verilator $(VFLAGS) --top-module tb_model -Mdir build/model/tb_model.obj -o ../tb_model $^

$(LBENCH): tests/logic/tb_logic.sv model/breve_model.sv rtl/sar_ctrl.sv
	@mkdir -p $(dir $@)
	verilator $(VFLAGS) --top-module tb_logic -Mdir build/model/tb_logic.obj -o ../tb_logic $^

# The bench `model` of signoff/breve.toml at typical, nominal: the block runs, their parameters, the SNDR.
model: $(MODEL) $(DRAWN) $(VVP)
	signoff sim $(CONFIG) model --corner $(TYP) --samples 0

# DNL and INL from the model (model/long.toml, too long for CI): three mismatch samples at typical.
linearity: $(MODEL) $(DRAWN) $(VVP)
	signoff sim model/long.toml model_linearity --corner $(TYP) --samples 3 -j 3 --out build/linearity
	$(PYTHON) doc/linearity.py "make linearity, commit $$(git rev-parse --short HEAD), $$(date -u +%F)"

# --- The drawn blocks (signoff/cdac_core.toml, comp.toml, sw_in.toml): layout, DRC, LVS and extraction, judged by signoff ---
layout: $(DRAWN)

$(GDS): layout/cdac_core.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/cdac_core.py $@

$(COMPGDS) &: layout/comp.py
	$(PYTHON_EXE) layout/comp.py $(dir $(firstword $(COMPGDS)))

$(SWGDS) &: layout/sw_in.py
	$(PYTHON_EXE) layout/sw_in.py $(dir $(firstword $(SWGDS)))

drc lvs: $(DRAWN)
	signoff run $(CORECFG) --only $@ -v
	signoff run $(COMPCFG) --only $@ -v
	signoff run $(SWCFG) --only $@ -v

pex: $(DRAWN)
	signoff extract $(CORECFG) cdac_core
	@grep -c cap_cmim build/extracted/cdac_core.spice | sed 's/^/cap_cmim devices: /'
	@grep -E '^C' build/extracted/cdac_core.spice | \
	  awk '{ for (i = 2; i <= 3; i++) if ($$i == "TOP" || $$i == "REFH") c[$$i] += $$4 } END { for (n in c) printf "%s wiring = %.1f fF\n", n, c[n] * 1e15 }'
	signoff extract $(COMPCFG) comp_pre comp_latch
	@for c in comp_pre:DP:DN comp_latch:DP:DN comp_latch:oa:ob comp_latch:sa:sb; do IFS=: read cell a b <<< "$$c"; \
	  grep -E '^C' build/extracted/$$cell.spice | awk -v c=$$cell -v a=$$a -v b=$$b \
	  '{ for (i = 2; i <= 3; i++) w[$$i] += $$4 } END { printf "%s: %s %.3f fF, %s %.3f fF, %+.2f %%\n", c, a, w[a] * 1e15, b, w[b] * 1e15, (w[a] / w[b] - 1) * 100 }'; done
	signoff extract $(SWCFG) sw_in vin_cap
	@grep -E '^C' build/extracted/sw_in.spice | \
	  awk '{ for (i = 2; i <= 3; i++) w[$$i] += $$4 } END { printf "sw_in wiring: g %.1f fF, cbp %.1f fF, h %.1f fF, VIN %.1f fF\n", w["g"] * 1e15, w["cbp"] * 1e15, w["h"] * 1e15, w["VIN"] * 1e15 }'

# --- Logic tests in Icarus (design review R8; the row logic_reset and the release test) ---
LOGIC := $(dir $(VVP))

$(LOGIC)tb_sar_reset.vvp: $(RTL) tests/logic/tb_sar_reset.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s tb_sar_reset -o $@ $^

$(LOGIC)tb_sar_release.vvp: rtl/sar_ctrl.sv tests/logic/tb_sar_release.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s tb_sar_release -o $@ $^

# Each prints its figures as `name = number`; the target fails when the run does not print its figure, so a
# design failure reaches signoff as a figure over its limit, and a broken run as a failed run.
logic-reset: $(LOGIC)tb_sar_reset.vvp
	@vvp -n $< | awk '{ print } /^unknown_outputs = [0-9]+$$/ { ok = 1 } END { exit !ok }'

logic-release: $(LOGIC)tb_sar_release.vvp
	@vvp -n $< | awk '{ print } /^failures = [0-9]+$$/ { ok = 1 } END { exit !ok }'

# The self-checking logic bench around the model with ideal parameters (rows logic_bench, logic_bench_conversions).
logic-bench: $(LBENCH)
	@$< +params=tests/cases/model_ideal.params | grep -v '^- ' | \
	  awk '{ print } /^conversions = [0-9]+$$/ { c = 1 } /^failures = [0-9]+$$/ { f = 1 } END { exit !(c && f) }'

# The SAR logic through the kit's stock OpenROAD flow to a routed block (flow/run.sh, output in build/flow/):
# worst slack after routing at slow and fast with a 5% derate, route and antenna violations, area and cells.
logic-flow:
	@flow/run.sh

logic: logic-bench logic-reset logic-release logic-flow

pending:
	@echo "== signoff/pending: what is not built or not met, with its reason =="
	@cat signoff/pending

# Build from source, run the tests, sign off every configuration in signoff/ (limits files are included by
# them, not run), and print the pending list. A FAIL or ERROR verdict fails the target.
check: build test
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; \
	done
	@$(MAKE) --no-print-directory pending

# The datasheet's plots, drawn from the last `make check` run's records; the label names that run.
PYTHON ?= python3
plots:
	$(PYTHON) doc/plots.py "make check, commit $$(git rev-parse --short HEAD)"

# The crossings of the specification's ranges that the three corners leave out (design review R13), and the slow
# corner beside them; too long for CI. Each corner's runs go to build/crossings/CORNER; doc/crossings.md is
# written from signoff's own tables of those runs, with every row, met or not. A corner whose run fails fails.
# The corners run side by side, two simulations each.
XCORNERS := slow_1v14_m20 ff_1v14_110 ss_1v14_110 ss_bcs_1v14_m20 ff_wcs_1v26_110
XBENCHES := sw_in_track dac_settling dac_weights comp_decision comp_noise vcm_loop vcm_wake vcm_kick pd_current wake
crossings: build
	@pids=(); for c in $(XCORNERS); do \
	  signoff sim bench/crossings.toml $(XBENCHES) --corner $$c --samples 0 -j 2 --out build/crossings/$$c \
	    > build/crossings.$$c.log 2>&1 & pids+=($$!); \
	done; status=0; \
	for p in $${pids[@]}; do wait $$p || status=1; done; \
	for c in $(XCORNERS); do echo "== crossing $$c"; grep '^row' build/crossings.$$c.log; done; \
	$(PYTHON) doc/crossings.py "make crossings, commit $$(git rev-parse --short HEAD), $$(date -u +%F)" $(XCORNERS) || status=1; \
	exit $$status

# The source resistance that VIN needs: bench/source_impedance.sp over rsrc at the three corners, two simulations at
# once, into build/source_impedance; doc/source_impedance.md is written from signoff's outputs of that run. signoff
# sim exits 1 for a row missed at a large rsrc as for a failed run: the generator tells them apart (a point
# without its figures fails), and an exit above 1 (a configuration it can't read) fails at once.
SRC_CORNERS := typ_1v20_27,slow_1v14_m20,fast_1v26_110
SRC_GRID    := 50,100,125,150,175,200,250,300,400,800,1600
SRC_CMD     := signoff sim bench/sweeps.toml source_impedance --corner $(SRC_CORNERS) --at rsrc=$(SRC_GRID) \
               --samples 0 -j 2 --out build/source_impedance
source-impedance: build
	@$(SRC_CMD) > build/source_impedance.log 2>&1; status=$$?; \
	grep '^row' build/source_impedance.log; \
	if [ $$status -gt 1 ]; then tail -5 build/source_impedance.log; exit 1; fi; \
	run="\`$(SRC_CMD)\` (make source-impedance), commit $$(git rev-parse --short HEAD), $$(date -u +%F)"; \
	$(PYTHON) doc/source_impedance.py "$$run" $(SRC_CORNERS) $(SRC_GRID)

clean:
	rm -rf build
