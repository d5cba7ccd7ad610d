PYTHON_BASE ?= python3.11
VENV ?= .venv
PYTHON = $(VENV)/bin/python
PIP_WHEEL = $(firstword $(wildcard /usr/share/python-wheels/pip-*.whl))
MAGIC ?= magic
# the kit's magicrc reads PDK_ROOT from the environment, so the default is exported
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD = build
CELLS = npn_array npn_array_ring pfet_mirror pfet_mirror_ring res_string res_string_ring \
	trim_ladder trim_ladder_ring res_bias res_bias_ring npn_startup npn_startup_ring \
	comp_cap comp_cap_ring res_null res_null_ring
SOURCES = $(wildcard refcells/*.py refcells/*/*.py) refcells/brokaw/design.toml
XSCHEM ?= xschem
BENCHES = tempsweep psrr startup linestep loadstep trimsweep trim
# xschem needs $HOME/.xschem, and an undo store in memory so that parallel runs do not share one
XSCHEM_RUN = mkdir -p "$$HOME/.xschem" && cd xschem && $(XSCHEM) -n -s -q --no_x --rcfile xschemrc

.PHONY: all venv views symbols check-structure hand signoff test clean mc tc-study mismatch-budget
.SECONDARY:

export PIP_DISABLE_PIP_VERSION_CHECK = 1

all: views signoff

views: $(CELLS:%=$(BUILD)/gds/%.gds) $(BUILD)/gds/brokaw.gds $(BUILD)/netlist/brokaw.spice \
	$(BUILD)/block/brokaw.sym $(BENCHES:%=$(BUILD)/benches/%.spice)

# python3 on a fresh Debian is 3.13, which the pinned packages refuse, so 3.11 is called by name.
# Debian 13 can take python3.11 from Debian 12 but not python3.11-venv, so where ensurepip is
# missing the venv gets pip from Debian's own pip wheel.
venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	@version=$$($(PYTHON_BASE) -c 'import sys; print("%d.%d" % sys.version_info[:2])' 2>/dev/null); \
	if [ "$$version" != "3.11" ]; then \
		echo "make: refcells needs Python 3.11, but $(PYTHON_BASE) is $${version:-missing or broken}" >&2; \
		echo "make: install Python 3.11 as python3.11; the README's Tools section says how on Debian" >&2; \
		exit 1; \
	fi
	@if $(PYTHON_BASE) -c 'import ensurepip' 2>/dev/null; then \
		echo "$(PYTHON_BASE) -m venv --clear $(VENV)"; \
		$(PYTHON_BASE) -m venv --clear $(VENV); \
	elif [ -n "$(PIP_WHEEL)" ]; then \
		echo "$(PYTHON_BASE) -m venv --clear --without-pip $(VENV), pip from $(PIP_WHEEL)"; \
		$(PYTHON_BASE) -m venv --clear --without-pip $(VENV) && \
		$(VENV)/bin/python $(PIP_WHEEL)/pip install -q --no-index $(PIP_WHEEL); \
	else \
		echo "make: $(PYTHON_BASE) has no ensurepip and no pip wheel is in /usr/share/python-wheels" >&2; \
		echo "make: on Debian, apt-get install python3.11-venv, or python3-pip-whl where that is missing" >&2; \
		exit 1; \
	fi
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

$(BUILD)/cells.txt: $(SOURCES) | $(VENV)/installed
	$(PYTHON) -m refcells.build $(BUILD)

$(BUILD)/tcl/%.tcl $(BUILD)/netlist/%.spice $(BUILD)/xschem/%.sym: $(BUILD)/cells.txt
	@test -f $@

# a ring reads the .mag of the cell inside it, so that cell is drawn first
$(BUILD)/gds/npn_array_ring.gds: $(BUILD)/gds/npn_array.gds
$(BUILD)/gds/pfet_mirror_ring.gds: $(BUILD)/gds/pfet_mirror.gds
$(BUILD)/gds/res_string_ring.gds: $(BUILD)/gds/res_string.gds
$(BUILD)/gds/trim_ladder_ring.gds: $(BUILD)/gds/trim_ladder.gds
$(BUILD)/gds/res_bias_ring.gds: $(BUILD)/gds/res_bias.gds
$(BUILD)/gds/npn_startup_ring.gds: $(BUILD)/gds/npn_startup.gds
$(BUILD)/gds/comp_cap_ring.gds: $(BUILD)/gds/comp_cap.gds
$(BUILD)/gds/res_null_ring.gds: $(BUILD)/gds/res_null.gds

# the block's routing follows its schematic netlist, and it places the ring cells' .mag files
$(BUILD)/tcl/brokaw.tcl: $(BUILD)/netlist/brokaw.spice $(BUILD)/cells.txt
	$(PYTHON) -m refcells.brokaw.layout $< $@

$(BUILD)/gds/brokaw.gds: $(BUILD)/tcl/brokaw.tcl $(filter %_ring.gds,$(CELLS:%=$(BUILD)/gds/%.gds))
	rm -f $@
	cd $(BUILD)/mag && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../tcl/brokaw.tcl < /dev/null > brokaw.magic.log 2>&1 \
		|| { tail -20 brokaw.magic.log; exit 1; }
	@! grep -n "^Error" $(BUILD)/mag/brokaw.magic.log || { rm -f $@; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 $(BUILD)/mag/brokaw.magic.log; exit 1; }

# Magic stops a script at its first error but still exits 0, so the log is read too
$(BUILD)/gds/%.gds: $(BUILD)/tcl/%.tcl $(BUILD)/netlist/%.spice $(BUILD)/xschem/%.sym
	rm -f $@
	cd $(BUILD)/mag && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../tcl/$*.tcl < /dev/null > $*.magic.log 2>&1 \
		|| { tail -20 $*.magic.log; exit 1; }
	@! grep -n "^Error" $(BUILD)/mag/$*.magic.log || { rm -f $@; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 $(BUILD)/mag/$*.magic.log; exit 1; }

# the block's schematic reads the committed symbols, which the rebuilt check holds to the built ones
$(BUILD)/netlist/brokaw.spice: xschem/brokaw.sch xschem/xschemrc $(wildcard xschem/cells/*.sym) $(BUILD)/cells.txt
	$(XSCHEM_RUN) --tcl 'set undo_type memory; set top_is_subckt 1' -o ../$(BUILD)/netlist brokaw.sch \
		> ../$(BUILD)/netlist/brokaw.xschem.log 2>&1 || { cat ../$(BUILD)/netlist/brokaw.xschem.log; exit 1; }
	@grep -q "^.subckt brokaw " $@ || { echo "xschem wrote no subcircuit brokaw into $@"; exit 1; }

$(BUILD)/block/brokaw.sym: $(BUILD)/netlist/brokaw.spice
	mkdir -p $(BUILD)/block
	$(PYTHON) -m refcells.xschem $< $@

$(BUILD)/benches/%.spice: xschem/tb_%.sch xschem/brokaw.sym xschem/xschemrc
	mkdir -p $(BUILD)/benches
	$(XSCHEM_RUN) --tcl 'set undo_type memory' -o ../$(BUILD)/benches tb_$*.sch \
		> ../$(BUILD)/benches/$*.xschem.log 2>&1 || { cat ../$(BUILD)/benches/$*.xschem.log; exit 1; }
	mv $(BUILD)/benches/tb_$*.spice $@
	@grep -q "^xdut .* brokaw$$" $@ || { echo "$@ holds no instance of brokaw"; exit 1; }

# committed symbols, compared with the built ones by signoff's rebuilt check
symbols: views
	mkdir -p xschem/cells
	cp $(CELLS:%=$(BUILD)/xschem/%.sym) xschem/cells/
	cp $(BUILD)/block/brokaw.sym xschem/brokaw.sym

check-structure: views
	$(PYTHON) -m refcells.checks.structure --array npn_array_ring \
		--string res_string_ring --string trim_ladder_ring --string res_bias_ring --string res_null_ring \
		--ring pfet_mirror_ring:nhv --ring comp_cap_ring:nhv --ring npn_startup_ring --ring trim_ladder_ring \
		--switch-rings trim_ladder_ring --block brokaw \
		$(BUILD)/gds/npn_array_ring.gds $(BUILD)/gds/res_string_ring.gds $(BUILD)/gds/trim_ladder_ring.gds \
		$(BUILD)/gds/res_bias_ring.gds $(BUILD)/gds/res_null_ring.gds $(BUILD)/gds/pfet_mirror_ring.gds \
		$(BUILD)/gds/comp_cap_ring.gds $(BUILD)/gds/npn_startup_ring.gds $(BUILD)/gds/brokaw.gds

# runs ngspice, so it is not part of views; the committed document is compared in pytest
hand: views
	$(PYTHON) -m refcells.brokaw.hand doc/hand_analysis.md

signoff: views
	signoff run signoff/brokaw.toml

test: views venv
	$(PYTHON) -m pytest -q tests
	signoff run signoff/brokaw.toml

clean:
	rm -rf $(BUILD)

# more mismatch samples than CI, in one signoff sim folder for each bench. signoff sim exits 1
# when a sample misses its limit, which the table counts, so only a higher exit stops the loop.
# A run that fails leaves its row out of values.csv, and refcells.mc stops on that.
SAMPLES ?= 300
MC_BENCHES ?= trim trimsweep tempsweep
JOBS ?= $(shell nproc)

mc: views
	@mkdir -p $(BUILD)/mc
	@for bench in $(MC_BENCHES); do \
		echo "signoff sim signoff/brokaw.toml $$bench --samples $(SAMPLES) -j $(JOBS)"; \
		signoff sim signoff/brokaw.toml $$bench --samples $(SAMPLES) -j $(JOBS) \
			--out $(BUILD)/mc/brokaw.sim.$$bench > $(BUILD)/mc/$$bench.txt 2>&1; \
		status=$$?; tail -n 12 $(BUILD)/mc/$$bench.txt; [ $$status -le 1 ] || exit $$status; \
	done
	$(PYTHON) -m refcells.mc --samples $(SAMPLES) $(BUILD)/mc $(MC_BENCHES:%=$(BUILD)/mc/brokaw.sim.%)

# the resistor-coefficient study: the benches again with PDK_ROOT at each of two kit copies outside
# the repository, and a table from the runs' values.csv. It is no sign-off and CI does not run it.
TC_KITS ?= /tmp/refcells-tc-kits
TC_BENCHES = trim tempsweep trimsweep psrr
TC_COMMIT = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- . ':!doc/tc_study.md' ':!doc/tc_study.csv' || echo ' with uncommitted changes')

tc-study: views
	$(PYTHON) -m refcells.kitcopy $(TC_KITS)
	@mkdir -p $(BUILD)/tc-study
	@for copy in zero coefficient; do \
		echo "PDK_ROOT=$(TC_KITS)/$$copy signoff sim signoff/brokaw.toml $(TC_BENCHES) -j $(JOBS)"; \
		PDK_ROOT=$(TC_KITS)/$$copy signoff sim signoff/brokaw.toml $(TC_BENCHES) -j $(JOBS) \
			--out $(BUILD)/tc-study/$$copy > $(BUILD)/tc-study/$$copy.txt 2>&1; \
		status=$$?; tail -n 3 $(BUILD)/tc-study/$$copy.txt; [ $$status -le 1 ] || exit $$status; \
	done
	$(PYTHON) -m refcells.tcstudy $(BUILD)/tc-study/zero $(BUILD)/tc-study/coefficient doc/tc_study.md \
		--commit "$(TC_COMMIT)" --command "make tc-study"

# the mismatch budget, the 27 C reading at mid-scale over 40 samples on the extracted block with one
# class of devices drawing mismatch at a time, on a mismatch copy of the kit outside the repository.
# It is no sign-off and CI does not run it. As in mc, only an exit above 1 stops it.
MISMATCH_KIT ?= /tmp/refcells-mismatch-kit
BUDGET_COMMIT = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- . ':!doc/mismatch_budget.md' || echo ' with uncommitted changes')

mismatch-budget: views
	$(PYTHON) -m refcells.mismatchcopy $(MISMATCH_KIT)
	@echo "PDK_ROOT=$(MISMATCH_KIT) signoff sim signoff/budget.toml budget --corner tt --samples 40 -j $(JOBS)"
	@PDK_ROOT=$(MISMATCH_KIT) signoff sim signoff/budget.toml budget --corner tt --samples 40 -j $(JOBS) \
		--out $(BUILD)/budget > $(BUILD)/budget.txt 2>&1; \
	status=$$?; tail -n 10 $(BUILD)/budget.txt; [ $$status -le 1 ] || exit $$status
	$(PYTHON) -m refcells.budget $(BUILD)/budget doc/mismatch_budget.md \
		--commit "$(BUDGET_COMMIT)" --command "make mismatch-budget"
