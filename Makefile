PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt_1p20V_27C
JOBS ?= 2

RTL := rtl/sar_logic.sv rtl/sar_cosim.sv

.PHONY: all packages rtl layout flow tables convert powerup test pytest signoff crossings logic clean \
	records spectrum linearity levels recovery offset tone

all: rtl convert

# PYTHON PACKAGES
# Installed once per requirements.txt, so both `make` and `make test` set up a fresh machine.
PACKAGES := build/python-packages.stamp

packages: $(PACKAGES)

$(PACKAGES): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# LOGIC FOR CO-SIMULATION
rtl: build/rtl/sar_cosim.vvp

build/rtl/sar_cosim.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -s sar_cosim -o $@ $(RTL)

# MAIN JOB: WHOLE CONVERTER AT TYPICAL ON THE DEFAULT DC INPUT
convert: rtl layout
	signoff sim signoff/nsadc.toml conv_dc --corner $(CORNER) --samples 0
	@grep -h "codes\|error_lsb" build/signoff/nsadc.sim.conv_dc/spec/conv_dc/$(CORNER)/command.log

# POWER-UP FROM 0 V SUPPLIES AT THE SLOW CORNER
powerup: rtl layout
	signoff sim signoff/nsadc.toml conv_dc --corner ss_1p08V_m20C --samples 0 --at tramp=1e-6 --out build/powerup
	@grep -h "codes\|error_lsb" build/powerup/spec/conv_dc/ss_1p08V_m20C_tramp_1e-06/command.log

# DRAWN LEAVES
LEAVES := core cdac bootstrap booster decap

layout: $(LEAVES:%=build/layout/%.gds) build/layout/cdac_sim.spice

# The converter's benches simulate the DAC from Magic's extraction with its parallel units
# merged (layout/merge_units.py).
build/layout/cdac_sim.spice: build/layout/cdac.gds layout/merge_units.py signoff/cdac.toml
	signoff extract signoff/cdac.toml cdac
	$(PYTHON) layout/merge_units.py build/extracted/cdac.spice $@

# The leaves share the core script's drawing helpers.
build/layout/%.gds: layout/%.py layout/core.py
	mkdir -p build/layout
	# The kit's PCell library writes and reads one fixed file in /tmp, so two layout builds at
	# once (parallel fault builds) can break each other. The lock runs them one at a time.
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout flock /tmp/sg13g2_pcell.lock \
		klayout -zz -r layout/$*.py

# ROUTED LOGIC
# The flow starts afresh whenever the logic or its configuration changes.
FLOW_RESULT := build/flow/results/ihp-sg13g2/sar_logic/base/6_final.odb

flow: $(FLOW_RESULT)

FLOW_INPUTS := flow/run.sh flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/tracks.tcl \
	flow/fastroute.tcl

$(FLOW_RESULT): rtl/sar_logic.sv $(FLOW_INPUTS)
	rm -rf build/flow
	flow/run.sh

# GM/ID AND DELAY TABLES
tables:
	$(PYTHON) tables/make_tables.py build/tables

# TESTS AND SIGN-OFF
test: rtl layout flow pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout flow
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# CORNER CROSSINGS, OUTSIDE CI
crossings: layout
	signoff run bench/crossings.toml -j $(JOBS)

logic: build/rtl/sar_logic_tb.vvp
	vvp -n build/rtl/sar_logic_tb.vvp

build/rtl/sar_logic_tb.vvp: rtl/sar_logic.sv tb/sar_logic_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -s sar_logic_tb -o $@ $^

# LONG MODEL RECORDS, OUTSIDE CI
# PARAMS is a parameters JSON as the model bench writes it, and SEED picks a mismatch draw.
RECORDS := spectrum linearity levels recovery offset

records: $(RECORDS)

$(RECORDS):
	@test -n "$(PARAMS)" || { echo "make $@: give PARAMS=path of a parameters JSON"; exit 1; }
	$(PYTHON) model/records.py $@ --params $(PARAMS) --out build/records/$@ $(if $(SEED),--seed $(SEED))

clean:
	rm -rf build

# TONE RECORD ON TRANSISTORS, OUTSIDE CI
# Eight segments of 35 conversions run at once, about 8 hours of CPU in all.
tone: rtl layout
	signoff sim bench/tone.toml tone --corner tt_1p20V_27C --samples 0 --out build/tone
	$(PYTHON) -m model.tone plot build/tone/spec/tone/tt_1p20V_27C doc/tone_spectrum.png

# every Python step needs the packages
convert powerup tables pytest signoff crossings tone $(RECORDS): $(PACKAGES)
