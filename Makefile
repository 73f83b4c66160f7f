XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(LEAVES))
SPICE    := $(wildcard spice/*.spice)
export TMPDIR := /tmp

.PHONY: setup python-setup all netlists rtl saves test signoff clean logic-bench reset-test layout layout-png layout-rules crossings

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

rtl: build/rtl/trim_sar.vvp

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

# Icarus runs of the logic alone; each prints its figures as name = number.
logic-bench: rtl/trim_sar.sv tb/trim_sar_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/trim_sar_tb.vvp rtl/trim_sar.sv tb/trim_sar_tb.sv
	vvp -n build/rtl/trim_sar_tb.vvp

reset-test: rtl/trim_sar.sv tb/trim_sar_reset_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/trim_sar_reset_tb.vvp rtl/trim_sar.sv tb/trim_sar_reset_tb.sv
	vvp -n build/rtl/trim_sar_reset_tb.vvp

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
