PYTHON ?= python3
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD = build
CELLS = npn_array guard_ring
SOURCES = $(wildcard refcells/*.py refcells/*/*.py)

.PHONY: all views symbols signoff test clean
.SECONDARY:

all: views signoff

views: $(CELLS:%=$(BUILD)/gds/%.gds)

$(BUILD)/cells.txt: $(SOURCES)
	$(PYTHON) -m refcells.build $(BUILD)

$(BUILD)/tcl/%.tcl $(BUILD)/netlist/%.spice $(BUILD)/xschem/%.sym: $(BUILD)/cells.txt
	@test -f $@

# the wrapper reads the array's .mag, so the array is drawn first
$(BUILD)/gds/guard_ring.gds: $(BUILD)/gds/npn_array.gds

# Magic stops a script at its first error but still exits 0, so the log is read too
$(BUILD)/gds/%.gds: $(BUILD)/tcl/%.tcl $(BUILD)/netlist/%.spice $(BUILD)/xschem/%.sym
	rm -f $@
	cd $(BUILD)/mag && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../tcl/$*.tcl < /dev/null > $*.magic.log 2>&1 \
		|| { tail -20 $*.magic.log; exit 1; }
	@! grep -n "^Error" $(BUILD)/mag/$*.magic.log || { rm -f $@; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 $(BUILD)/mag/$*.magic.log; exit 1; }

# committed symbols, compared with the built ones by signoff's rebuilt check
symbols: views
	mkdir -p xschem/cells
	cp $(CELLS:%=$(BUILD)/xschem/%.sym) xschem/cells/

signoff: views
	signoff run signoff/brokaw.toml

test: views
	$(PYTHON) -m pytest -q tests
	signoff run signoff/brokaw.toml

clean:
	rm -rf $(BUILD)
