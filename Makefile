XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(LEAVES))
SPICE    := $(wildcard spice/*.spice)
CELLS    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
TYPICAL  := $(CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
MODELS   := $(CELLS)/verilog/sg13g2_udp.v $(CELLS)/verilog/sg13g2_stdcell.v
SAR_RTL   := rtl/trim_sar.sv
SAR_GATES := build/rtl/trim_sar_gates.v
LOGIC_DIR := build/rtl
export TMPDIR := /tmp

.PHONY: setup python-setup all netlists rtl gates saves test signoff clean logic-bench reset-test layout layout-png layout-rules crossings

all: netlists rtl saves layout

# Everything the build, tests and sign-off use that a fresh machine may lack.
setup: python-setup
	apt-get update -qq
	apt-get install -y -qq patch make >/dev/null
	for tool in xschem ngspice iverilog vvp openroad yosys magic signoff; do command -v $$tool >/dev/null || { echo "missing: $$tool"; exit 1; }; done

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt lines; restore them so that ngspice can read each leaf alone.
# Each run gets its own undo store, because runs that start together can otherwise exit with no netlist.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.raw.spice $<
	test -s build/xschem/$*.raw.spice
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.raw.spice > $@
	rm -f build/xschem/$*.raw.spice

rtl: build/rtl/trim_sar.vvp $(SAR_GATES)

build/rtl/trim_sar.vvp: rtl/trim_sar.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# The stress check reads every MOS terminal net of the whole run, and nothing else is saved.
saves: build/stress/startup.save build/stress/supply.save build/stress/clkgen.save

build/stress/startup.save: benches/startup.sp $(SPICE) $(NETLISTS) measure/netlist.py
	@mkdir -p build/stress
	python3 -m measure.netlist $< --cells $(NETLISTS) --extra vout en xdut.cal xdut.ph1 xdut.ph2 > $@

# The clock generator bench checks the clock generator's own devices.
build/stress/clkgen.save: benches/clkgen.sp $(SPICE) $(NETLISTS) measure/netlist.py
	@mkdir -p build/stress
	python3 -m measure.netlist $< --cells $(NETLISTS) --under xlogic xdrv1 xdrv2 > $@

build/stress/supply.save: benches/supply.sp $(SPICE) $(NETLISTS) measure/netlist.py
	@mkdir -p build/stress
	python3 -m measure.netlist $< --cells $(NETLISTS) --extra vout > $@

gates: $(SAR_GATES)

# Yosys netlist of trim_sar on the kit's cells, for the gate-level runs of both benches
$(SAR_GATES): $(SAR_RTL)
	@mkdir -p $(dir $@)
	yosys -q -p 'read_slang $<; synth -top trim_sar; dfflibmap -liberty $(TYPICAL); abc -liberty $(TYPICAL); opt_clean; write_verilog -noattr $@'
	test -s $@

# Each bench runs on the RTL and on the gate netlist, with a log for each view. The kit's models make Icarus
# print 68 'sorry: ifnone' lines for their edge-sensitive paths, which are harmless, so they go to a log.
define both_views
	@mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -o $(LOGIC_DIR)/$(1)_rtl.vvp $(SAR_RTL) tb/$(1).sv
	vvp -n $(LOGIC_DIR)/$(1)_rtl.vvp > $(LOGIC_DIR)/$(1)_rtl.log || { cat $(LOGIC_DIR)/$(1)_rtl.log; exit 1; }
	iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_DIR)/$(1)_gates.vvp $(MODELS) $(SAR_GATES) tb/$(1).sv \
	  2> $(LOGIC_DIR)/$(1)_gates.iverilog.log || { cat $(LOGIC_DIR)/$(1)_gates.iverilog.log; exit 1; }
	vvp -n $(LOGIC_DIR)/$(1)_gates.vvp > $(LOGIC_DIR)/$(1)_gates.log || { cat $(LOGIC_DIR)/$(1)_gates.log; exit 1; }
endef

# Each prints its counts for both views, then the worse of the two under the plain name.
logic-bench: $(SAR_RTL) $(SAR_GATES) tb/trim_sar_tb.sv measure/logic.py
	$(call both_views,trim_sar_tb)
	python3 -m measure.logic --sum failures --least cases \
	  rtl=$(LOGIC_DIR)/trim_sar_tb_rtl.log gates=$(LOGIC_DIR)/trim_sar_tb_gates.log

reset-test: $(SAR_RTL) $(SAR_GATES) tb/trim_sar_reset_tb.sv measure/logic.py
	$(call both_views,trim_sar_reset_tb)
	python3 -m measure.logic --sum unknown_outputs \
	  rtl=$(LOGIC_DIR)/trim_sar_reset_tb_rtl.log gates=$(LOGIC_DIR)/trim_sar_reset_tb_gates.log

layout: build/gds/pump_core.gds

# Magic writes the GDS relative to the folder it runs in, so it runs from the project root.
build/gds/pump_core.gds: layout/pump_core.tcl
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $< > build/gds/pump_core.log 2>&1 || { tail -20 build/gds/pump_core.log; exit 1; }
	test -s $@

# The committed picture doc/pump_core.png comes from this target.
layout-png: build/gds/pump_core.gds layout/png.py
	python3 layout/png.py

# LU.b and the wide-line spacing of the drawn pump core, printed as name = number
layout-rules:
	python3 -m measure.layout_rules build/gds/pump_core.gds --cell pump_core

python-setup:
	python3 -m pip install -q --disable-pip-version-check pytest numpy klayout

test: python-setup
	python3 -m pytest -q tests

signoff: setup all
	signoff run signoff/gibcts.toml
	signoff run signoff/pump_core.toml

clean:
	rm -rf build

# Each block's shortest bench at the crossings of the ranges, outside the sign-off; writes doc/crossings.md.
crossings: all
	python3 scripts/crossings.py

# The datasheet's sweeps, two runs at a time, and its plots; build/datasheet/summary.md lists every run.
.PHONY: datasheet
datasheet: all
	python3 -m pip install -q --disable-pip-version-check matplotlib
	bash scripts/datasheet_runs.sh
