PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
LIMITS := signoff/frontend.limits.toml
OPAMP := opamp folded-cascode --gain 80dB --load 1p --ibudget 1u
CELLS := opamp_fc frontend
LAID_OUT := opamp_fc
PTAT := ptat --ib 160n --ratio 5 --tmin -40 --tmax 180 --vdd 3.0:3.6
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: install tables design rebuilt netlist layout signoff test frontend crossings study-linearity study-output-level study-thermal-notice study-gate-capacitance clean

install:
	$(PYTHON) -m pip install --quiet -e .

tables:
	kamsizer tables --pdk ihp-sg13g2 --dev sg13_hv_nmos,sg13_hv_pmos --temps-from $(LIMITS)

design:
	kamsizer $(PTAT)
	kamsizer $(OPAMP)

rebuilt:
	rm -rf build/rebuilt
	mkdir -p build/rebuilt
	kamsizer $(PTAT) --out build/rebuilt
	kamsizer $(OPAMP) --out build/rebuilt

netlist: $(CELLS:%=build/netlist/%.spice)

layout: $(LAID_OUT:%=build/gds/%.gds)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/%.spice: design/%.sch
	mkdir -p "$$HOME/.xschem" build/netlist
	rm -f $@
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/netlist -N $*.spice $<
	test -s $@

build/gds/%.gds: build/netlist/%.spice $(wildcard kamsizer/layout/*.py) kamsizer/devices.py kamsizer/kit.py
	kamsizer layout $* --netlist $< --gds $@

signoff:
	signoff run signoff/frontend.toml

test:
	$(PYTHON) -m pytest -q tests

frontend: install tables design rebuilt netlist layout signoff

crossings: netlist
	kamsizer crossings

study-linearity:
	kamsizer study linearity

study-output-level: netlist
	cd studies && SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice ngspice -b output_level.sp | grep gain_db

study-thermal-notice: netlist
	cd studies && SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice ngspice -b thermal_notice.sp 2>&1 \
		| grep -E "selft|temperature limiting"

study-gate-capacitance:
	cd studies && SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice ngspice -b gate_capacitance.sp 2>&1 \
		| grep -E "^vgs"

clean:
	rm -rf build
