PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
PYTHON_EXE ?= python3
TMPDIR ?= /tmp

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
VENV := build/venv

.PHONY: all netlist layout venv test demo fault-metastable linearity-check late-decision-margin doc/model_transitions.png clean

all: netlist layout

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    --netlist_path build/xschem -o build/xschem $<
	@test -s $@

# DRAWN COMPARATOR ROW
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/comparator_row.gds

build/layout/comparator_row.gds: $(wildcard layout/*.tcl)
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator_row.tcl < /dev/null
	@test -s $@

venv: $(VENV)/bin/activate

$(VENV)/bin/activate: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

# TESTS AND SIGN-OFF
test: netlist layout venv
	$(VENV)/bin/python -m pytest -q tests
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

# RAMP AND SINE AT TYPICAL
demo: netlist venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/calgray.toml ramp --corner tt_27C_1v80
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/calgray.toml sine --corner tt_27C_1v80
	$(VENV)/bin/python benches/plot_codes.py build/signoff/calgray.sim.ramp build/signoff/calgray.sim.sine doc/codes.png

# TECHNIQUE FAULT ON THE METASTABLE BENCH
# The copy sits outside the tree, so that signoff takes it as the project.
FAULT_COPY ?= $(TMPDIR)/calgray_fault_metastable
FAULT_PATCH := tests/faults/output_inverters_plain.patch
FAULT_RECORD := doc/fault_metastable.txt

fault-metastable: venv
	rm -rf $(FAULT_COPY) && mkdir -p $(FAULT_COPY)
	git ls-files -z | xargs -0 cp --parents -t $(FAULT_COPY)
	patch -d $(FAULT_COPY) -p1 < $(FAULT_PATCH)
	$(MAKE) -C $(FAULT_COPY) netlist
	cd $(FAULT_COPY) && PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/calgray.toml metastable \
	    --corner tt_27C_1v80 > metastable.log 2>&1; echo "exit status $$?" >> metastable.log
	{ echo "Written by make fault-metastable: the metastable bench at tt_27C_1v80 on a copy"; \
	  echo "of the project with $(FAULT_PATCH) applied. Output as printed:"; echo; \
	  cat $(FAULT_COPY)/metastable.log; } > $(FAULT_RECORD)

# STAIRCASE AGAINST BISECTION
# Two mismatch samples at each corner, each searched by the staircase and
# then with comparators 1 and 16 bisected on a DC input. signoff empties its
# run folder on every call, so each corner is recorded before the next starts.
CHECK_RECORD := doc/linearity_check.txt
CHECK_CORNERS := tt_27C_1v80 ss_m20C_1v71 ff_85C_1v89
CHECK_RUNS := build/signoff/linearity_check.sim.linearity_check/spec/linearity_check

linearity-check: netlist venv
	{ echo "Written by make linearity-check: benches/linearity.py --check 1 16 on mismatch"; \
	  echo "samples 1 and 2 at $(CHECK_CORNERS), commit $$(git rev-parse --short HEAD)."; \
	  echo "Output as printed:"; } > $(CHECK_RECORD)
	failed=0; for corner in $(CHECK_CORNERS); do \
	    PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim -j 2 benches/linearity_check.toml linearity_check \
	        --corner $$corner --samples 2 > build/linearity_check.log 2>&1; status=$$?; \
	    [ $$status -eq 0 ] || failed=1; \
	    { echo; echo "$$corner"; echo; cat build/linearity_check.log; echo "exit status $$status"; \
	      for run in $(CHECK_RUNS)/$${corner}_*/; do \
	          echo; echo "$$run"; cat $$run/command.log 2>&1; done; } >> $(CHECK_RECORD); \
	done; exit $$failed

# LATE-DECISION MARGIN AT SHORTER PERIODS
# The runs use a copy of the configuration, so that they leave the run folder
# of the late_decision row alone. A bench miss at a shorter period is recorded
# with its exit status and does not stop the target, but a run that printed no
# worst error fails it.
MARGIN_RECORD := doc/late_decision_margin.txt
MARGIN_CORNER := ss_m20C_1v71
MARGIN_PERIODS := 2.5e-9 2.25e-9 2.0e-9
MARGIN_CONFIG := build/late_decision_margin.toml
MARGIN_RUNS := build/signoff/late_decision_margin.sim.late_decision/spec/late_decision

late-decision-margin: netlist venv
	cp signoff/calgray.toml $(MARGIN_CONFIG)
	{ echo "Written by make late-decision-margin: the late_decision bench at $(MARGIN_CORNER)"; \
	  echo "with the clock period set to each of $(MARGIN_PERIODS) s, commit $$(git rev-parse --short HEAD)."; \
	  echo "Output as printed:"; } > $(MARGIN_RECORD)
	unread=0; for period in $(MARGIN_PERIODS); do \
	    PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(MARGIN_CONFIG) late_decision \
	        --corner $(MARGIN_CORNER) --at period=$$period > build/late_decision_margin.log 2>&1; status=$$?; \
	    post=$$(ls $(MARGIN_RUNS)/$(MARGIN_CORNER)_period_*/post.log 2>/dev/null); \
	    grep -qs '^max_error_lsb = ' "$$post" || unread=1; \
	    { echo; echo "period $$period s"; echo; cat build/late_decision_margin.log; echo "exit status $$status"; \
	      echo; echo "$${post:-no post.log}"; cat "$$post" 2>&1; } >> $(MARGIN_RECORD); \
	done; exit $$unread

# PLOT OF THE DRAWN ROW
# The plot needs the klayout Python module, which $(PYTHON_EXE) has.
doc/comparator_row.png: build/layout/comparator_row.gds layout/plot_row.py
	$(PYTHON_EXE) layout/plot_row.py $< $@

# MODEL AGAINST THE TRANSISTOR RAMP
# Drawn from the model_match run that `make test` leaves in build/signoff.
MODEL_MATCH_RUN ?= build/signoff/calgray/spec/model_match

doc/model_transitions.png: benches/plot_model.py venv
	$(VENV)/bin/python benches/plot_model.py $(MODEL_MATCH_RUN) $@

# ROUTED LOGIC, CAPACITANCE-ONLY EXTRACTION
# Magic reads the flow's final GDS over the kit's cell layouts and extracts
# no resistance. The flow runs first, into build/flow, when its sources move.
FLOW_HOME ?= /opt/orfs/flow
LOGIC_FLOW := build/flow
LOGIC_RESULTS := $(LOGIC_FLOW)/results/sky130hd/gray_to_binary/base
LOGIC_SOURCES := rtl/gray_to_binary.sv flow/config.mk flow/constraint.sdc flow/post_cts.tcl

.PHONY: logic-extraction

logic-extraction: build/logic/gray_to_binary.spice

$(LOGIC_RESULTS)/6_final.gds: $(LOGIC_SOURCES)
	@mkdir -p $(LOGIC_FLOW)
	env TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(LOGIC_FLOW)
	@test -s $@

build/logic/gray_to_binary.spice: $(LOGIC_RESULTS)/6_final.gds flow/extract.tcl
	rm -rf build/logic && mkdir -p build/logic
	cd build/logic && FLOW_RESULTS=$(CURDIR)/$(LOGIC_RESULTS) EXTRACTION_DIR=$(CURDIR)/build/logic \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/flow/extract.tcl < /dev/null > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	@test -s $@

# DATASHEET
# Written from the run that `make test` leaves in build/signoff. numpy's
# threads are held to one, so the model's reruns stay on one core.
DATASHEET_FOLDER ?= build/signoff
DATASHEET_RUN ?= CI run of commit $$(git rev-parse --short HEAD)

.PHONY: datasheet
datasheet: venv
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(VENV)/bin/python benches/datasheet.py $(DATASHEET_FOLDER) \
	    --run "$(DATASHEET_RUN)"

clean:
	rm -rf build
