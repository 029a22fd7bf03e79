# Darter-Bank build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LEAVES   := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/darter_frontend.spice
PATTERNS := function traffic power standby column timing
STIMULI  := $(PATTERNS:%=build/patterns/%.stim.sp)
CONFIGS  := $(wildcard signoff/*.toml)

ARRAYS   := spice/darter_array.sp spice/darter_array_load.sp

.PHONY: all netlists arrays patterns test-scripts check clean

all: arrays netlists patterns

netlists: $(NETLISTS)

patterns: $(STIMULI)

arrays: $(ARRAYS)

# the array and its estimated wire loads
$(ARRAYS) &: scripts/gen_array.tcl
	tclsh scripts/gen_array.tcl

# netlist each leaf as a subcircuit
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# the port front end from its structural SystemVerilog
build/netlist/darter_frontend.spice: rtl/darter_frontend.sv scripts/sv2spice.tcl
	@mkdir -p $(@D)
	tclsh scripts/sv2spice.tcl $< $@ $(STDCELLS)

# stimulus and expectations of each whole-macro bench
build/patterns/%.stim.sp: scripts/pattern.tcl
	tclsh scripts/pattern.tcl $* build/patterns

test-scripts:
	tclsh tests/test_pattern.tcl
	tclsh tests/test_score.tcl
	tclsh tests/test_sv2spice.tcl
	tclsh tests/test_cpu_time.tcl

# every configuration, whole; SIGNOFF OPEN or PASS exits 0
check: all test-scripts
	@status=0; for config in $(CONFIGS); do \
	    case $$config in *.limits.toml|*.part.toml) continue;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
