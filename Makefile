# ==============================================================================
# Makefile    layouts, netlists, tests and sign-off
# ==============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS  := primitives readout pierce
SOURCES  := $(wildcard layout/gavel/*.tcl) $(wildcard layout/cells/*.tcl) $(wildcard netlist/*.tcl)
TABLES   := layout/cells/sweep.tcl layout/cells/parts.tcl

.PHONY: all layouts netlists test check-layout signoff check clean

all: layouts netlists

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

layouts: build/primitives.cells build/readout.cells

build/primitives.cells: $(SOURCES)
	mkdir -p build
	$(MAGIC) layout/cells/build.tcl </dev/null >build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	tail -1 build/layout.log

# Blocks follow the primitives, because both write the same primitive cells
build/readout.cells: $(SOURCES) build/primitives.cells
	$(MAGIC) layout/cells/blocks.tcl </dev/null >build/blocks.log 2>&1 || { tail -20 build/blocks.log; exit 1; }
	tail -1 build/blocks.log

netlists: build/netlist/.done

build/netlist/.done: $(SOURCES) netlist/netlister.tcl
	tclsh netlist/netlister.tcl $(TABLES) build/netlist >/dev/null
	touch $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all
	tclsh tests/run.tcl

# Magic's messages go to build/query/check_layout.log, the verdicts to the console
check-layout: all
	@mkdir -p build/query
	@QUERY_CELLS=build/primitives.cells QUERY_MAG=build/mag \
	    $(MAGIC) layout/query/check_layout.tcl </dev/null >build/query/check_layout.log 2>&1; \
	status=$$?; \
	grep -E '^[^ ]+: (ok|FAIL)|^checked ' build/query/check_layout.log || tail -20 build/query/check_layout.log; \
	exit $$status

# Every configuration runs even after one fails, so the whole picture is printed
signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    signoff run signoff/$$config.toml || status=1; \
	    echo "signoff run signoff/$$config.toml took $$(( $$(date +%s) - start )) s"; \
	done; \
	exit $$status

check: all
	@status=0; \
	$(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory check-layout || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

clean:
	rm -rf build spec
