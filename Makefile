SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := bootstrap_switch gate_booster top_switch cdac comparator fida fir_network
NETLISTS := $(patsubst %,build/spice/%.spice,$(LEAVES))

.PHONY: all netlists controller decoder headroom deps test signoff clean layout figures convergence crossed \
	flow linearity datasheet-figures

all: netlists controller decoder layout

# LEAF NETLISTS
netlists: $(NETLISTS)

build/spice/fir_network.spice: xschem/bootstrap_switch.sch xschem/gate_booster.sch
build/spice/top_switch.spice: xschem/gate_booster.sch

# xschem exits non-zero on clean netlists too, so the netlist itself is checked. It also
# writes the top cell as a commented testbench, which is turned into a real subcircuit.
build/spice/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/spice $(HOME)/.xschem
	@rm -f $@
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_subckt 1; set undo_type memory' \
		-o ../build/spice -N $*.spice $*.sch > ../build/spice/$*.log 2>&1 || true
	sed -i -E 's/^\*\*(\.subckt|\.ends)/\1/; s/^\*\+ /+ /' $@
	grep -q -E '^\.subckt $* ' $@ || { cat build/spice/$*.log; rm -f $@; exit 1; }
	! grep -i -E 'error|not found|cannot' build/spice/$*.log

# CONTROLLER
controller: build/spice/sar_controller.spice

build/spice/sar_controller.spice: rtl/sar_controller.sv synth/sar_controller.tcl synth/netlist.py
	@mkdir -p build/spice build/controller
	TMPDIR=/tmp yosys -q -l build/controller/yosys.log -c synth/sar_controller.tcl

# CONTROLLER THROUGH THE STOCK FLOW
# The flow builds its own netlist from the RTL, so it needs no target of this file.
flow:
	rm -rf build/flow
	flow/run.sh build/flow

# TRIM DECODER
decoder: build/spice/trim_decoder.spice

build/spice/trim_decoder.spice: rtl/trim_decoder.sv synth/trim_decoder.tcl synth/netlist.py
	@mkdir -p build/spice build/trim_decoder
	TMPDIR=/tmp yosys -q -l build/trim_decoder/yosys.log -c synth/trim_decoder.tcl

# HEADROOM TABLE
headroom: doc/headroom.rst

doc/headroom.rst: benches/headroom.sp nsadc/headroom.py nsadc/kit.py
	python3 -m nsadc.headroom $@

# CHECKS
deps:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

test: deps all
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/nsadc.toml -j $$(nproc)

clean:
	rm -rf build

# RECORDED RUNS
# Each is minutes to hours of simulation at typical or at corners between the locked ones, so CI
# does not run them.
CONVERGENCE := coefficients/own coefficients/half fida/own fida/half \
	transfer/own transfer/half transfer/tight model/own model/half convert/own convert/reference

convergence: all
	@mkdir -p build/convergence/runs
	for run in $(CONVERGENCE); do python3 -m nsadc.convergence run $${run%/*} $${run#*/}; done
	python3 -m nsadc.convergence table doc/convergence.rst

crossed: all
	python3 -m nsadc.crossed doc/crossed_corners.rst

# The model bench at typ leaves its parameters for the model's long records.
MODEL_RUN := build/runs/model
RUN_DATE = $(shell date -u +%Y-%m-%d)

$(MODEL_RUN)/spec/model/typ/model_parameters.json:
	$(MAKE) all
	rm -rf $(MODEL_RUN)
	signoff sim signoff/nsadc.toml model --corner typ --samples 0 --out $(MODEL_RUN)

linearity: $(MODEL_RUN)/spec/model/typ/model_parameters.json
	python3 -m nsadc.linearity $(MODEL_RUN) doc/linearity.rst "signoff sim of the model bench at typ of $(RUN_DATE)"

# The datasheet's curves come from a whole sign-off run (make signoff, or CI) and its label.
SIGNOFF_RUN ?= build/signoff/nsadc
SIGNOFF_LABEL ?= signoff run of $(RUN_DATE)

datasheet-figures:
	python3 -m nsadc.datasheet_figures $(SIGNOFF_RUN) doc/figures "$(SIGNOFF_LABEL)"

# LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := fida fir_network

layout: $(patsubst %,build/layout/%.gds,$(DRAWN)) build/layout/fir_network.spice

build/layout/%.gds: layout/%.tcl layout/lib.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	! grep -i -E '^error|error parsing' build/layout/$*.log
	test -s $@

# The bootstrap switches and gate boosters are drawn inside the FIR network, so their wire-load
# estimates are left out of the netlist that its layout is compared with.
build/layout/fir_network.spice: build/spice/fir_network.spice
	@mkdir -p build/layout
	grep -v -E '^C' $< > $@

figures: doc/figures/fida_layout.png doc/figures/fir_network_layout.png

doc/figures/%_layout.png: build/layout/%.gds layout/picture.py
	@mkdir -p doc/figures
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@
