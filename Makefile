# Darter-Bank build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LEAVES   := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/darter_frontend.spice
PATTERNS := function traffic power standby column timing reference
STIMULI  := $(PATTERNS:%=build/patterns/%.stim.sp)
CONFIGS  := $(wildcard signoff/*.toml)

ARRAYS   := spice/darter_array.sp
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT   := build/layout/darter_array.mag

.PHONY: all netlists arrays patterns layout test-scripts check crossed flow budget-schematic budget long-traffic plots clean

all: arrays netlists patterns layout

netlists: $(NETLISTS)

patterns: $(STIMULI)

arrays: $(ARRAYS)

# the array netlist
$(ARRAYS): scripts/gen_array.tcl
	tclsh scripts/gen_array.tcl

# the drawn array, with its tracking rows read from the array generator
layout: $(LAYOUT) build/netlist/darter_array.spice

$(LAYOUT): layout/darter_array.tcl scripts/gen_array.tcl
	@mkdir -p $(@D) && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/darter_array.tcl > build/layout.log 2>&1 || { tail build/layout.log; exit 1; }
	@grep 'darter_array.tcl:' build/layout.log
	@test -s $@ || { echo "no $@"; exit 1; }

# the array with its two cells, for the array's own configuration
build/netlist/darter_array.spice: spice/darter_array.sp build/netlist/darter_bitcell.spice build/netlist/darter_replica.spice
	@mkdir -p $(@D)
	cat $^ > $@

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
	tclsh tests/test_flow.tcl
	tclsh tests/test_error_budget.tcl
	tclsh tests/test_model.tcl
	tclsh tests/test_logic.tcl
	tclsh tests/test_array_caps.tcl
	tclsh tests/test_read_waves.tcl

# the port front end through OpenROAD-flow-scripts, alone
flow:
	tclsh scripts/flow.tcl

# every configuration, whole; SIGNOFF OPEN or PASS exits 0
check: all test-scripts
	@status=0; for config in $(CONFIGS); do \
	    case $$config in *.limits.toml|*.part.toml) continue;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

# Each block's shortest bench once at the crossings of the specification's ranges that the locked corners
# leave out: slow process hot at low supply and cold at high supply, fast process hot at low supply, and
# the skewed processes at the other end of temperature and supply. The corner names the process and its
# res, cap and hbt; temp, vdd and vdda are set over it.
CROSSINGS       := ss_cold:85:1.08 ss_cold:-40:1.32 ff_hot:85:1.08 sf_cold:85:1.32 fs_hot:-40:1.32
CROSSED_BENCHES := rnm cell_write sense column function

crossed: all
	@mkdir -p build/crossed
	@for crossing in $(CROSSINGS); do \
	    set -- $$(echo $$crossing | tr : ' '); \
	    for bench in $(CROSSED_BENCHES); do \
	        tag=$$bench.$$1.$$2C.$$3V; \
	        echo "== $$bench at $$1, $$2 C, $$3 V"; \
	        signoff sim signoff/darter_bank.toml $$bench --corner $$1 --at temp=$$2 --at vdd=$$3 --at vdda=$$3 \
	            --samples 0 -j 2 --out build/crossed/$$tag > build/crossed/$$tag.log 2>&1 \
	            || echo "$$bench at $$crossing: signoff sim failed, see build/crossed/$$tag.log"; \
	        grep -E "^(row|$$bench )" build/crossed/$$tag.log || echo "$$bench at $$crossing: no figures"; \
	    done; \
	done

# The error budget reads a finished `signoff run signoff/darter_bank.toml` and a schematic column run for
# its extraction term.
BUDGET_RUN := build/signoff/darter_bank/spec

# The schematic array keeps each bitcell as a subcircuit, so its run takes a column stimulus whose initial
# state names hierarchical cell nodes. The flat stimulus is written back afterwards.
budget-schematic: all
	@mkdir -p build/budget
	tclsh scripts/pattern.tcl column build/patterns hierarchical
	signoff sim signoff/darter_bank.toml column --corner tt --schematic --samples 0 -j 1 --out build/budget/schematic; \
	    status=$$?; tclsh scripts/pattern.tcl column build/patterns; exit $$status

budget:
	tclsh scripts/error_budget.tcl $(BUDGET_RUN) build/budget/schematic/spec build/budget/error_budget.rst

# Long random traffic on the model at tt, outside CI: TRAFFIC_CYCLES cycles of port A at each point of the
# clock-ratio and phase sweeps, about a million accesses at 20,000. The parameters come from the model
# bench's block runs at tt, which also run the whole-macro reference read (about 4 CPU minutes).
TRAFFIC_CYCLES ?= 20000
MODEL_PARAMS   ?= build/model/bench/spec/model/tt/params

long-traffic: all
	@mkdir -p build/model
	@test -f $(MODEL_PARAMS)/darter_bank_params.svh || { \
	    echo "== model bench at tt for the parameters"; \
	    signoff sim signoff/darter_bank.toml model --corner tt --samples 0 -j 1 --out build/model/bench \
	        > build/model/bench.log 2>&1 || { tail -20 build/model/bench.log; exit 1; }; }
	tclsh scripts/run_model.tcl $(MODEL_PARAMS) build/model/run -traffic $(TRAFFIC_CYCLES) -csv $(ENERGY_CSV) \
	    > build/model/long_traffic.log 2>&1 || { tail -20 build/model/long_traffic.log; exit 1; }
	@grep -E '^(traffic:|accesses|reads_|long_traffic|traffic_cpu|wrote)' build/model/long_traffic.log

# Datasheet pictures: the drawn array, the split over the corners from a whole run, and the energy curve
# from the model's CSV (ENERGY_CSV).
ENERGY_CSV ?= build/model/energy_same_row.csv
LYP        := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

plots: layout
	@mkdir -p build/plots doc/plots
	rm -f build/plots/darter_array.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) scripts/write_gds.tcl > build/plots/gds.log 2>&1 || { tail build/plots/gds.log; exit 1; }
	@test -s build/plots/darter_array.gds || { tail build/plots/gds.log; exit 1; }
	$(PYTHON_EXE) scripts/render_layout.py build/plots/darter_array.gds $(LYP) build/plots/darter_array.png
	convert build/plots/darter_array.png -strip PNG8:doc/plots/darter_array.png
	tclsh scripts/plots.tcl split $(BUDGET_RUN)/values.csv doc/plots/split_corners.png
	tclsh scripts/plots.tcl energy $(ENERGY_CSV) doc/plots/energy_same_row.png

# Port A's different-row and same-row reads of the timing pattern at tt, drawn from a run of the read_waves
# bench (extracted array, about four CPU minutes). A finished run in WAVES_RUN is drawn without a new one.
WAVES_RUN ?= build/waves/run
WAVES     := $(WAVES_RUN)/spec/read_waves/tt/waves.txt

.PHONY: read-waves
read-waves: all
	@test -f $(WAVES) || { mkdir -p $(dir $(WAVES_RUN)); \
	    echo "== read_waves bench at tt"; \
	    signoff sim signoff/darter_bank.toml read_waves --corner tt --samples 0 -j 1 --out $(WAVES_RUN) \
	        > $(WAVES_RUN).log 2>&1 || { tail -20 $(WAVES_RUN).log; exit 1; }; \
	    grep -E '^read_waves tt' $(WAVES_RUN).log; }
	tclsh scripts/read_waves.tcl $(WAVES) doc/plots/read_waves.png \
	    "different row,6.9,3.3,v(xdut.wla9)" "same row,11.9,3.3,v(xdut.wla6)"

clean:
	rm -rf build
