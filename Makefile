# vecmod build

CELLS := balun vga dac4 hybrid buffer bias detector comparator
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LOGIC := build/logic/phase_decoder.spice

export PDK ?= ihp-sg13g2
export TMPDIR := /tmp
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON ?= python3
CONFIG := signoff/vecmod.toml
CORNER ?= typ_1p20V_27C

.PHONY: all netlist logic layout gainlaw table test check signoff typ clean crossed logic-bench flow sar-timing wake-selft datasheet \
  record-frequency record-mismatch record-offset

all: netlist logic

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o $(@D) $<
	@test -s $@

logic: $(LOGIC)

build/logic/phase_decoder.json: rtl/phase_decoder.sv rtl/phase_table.svh syn/decoder.tcl
	@mkdir -p $(@D)
	yosys -q -l build/logic/phase_decoder.log -c syn/decoder.tcl

build/logic/phase_decoder.spice: build/logic/phase_decoder.json scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py $< --top phase_decoder --kit-spice $(KIT_SPICE) --out $@

# trim search on transistors, only to time it against the decks that leave it out
build/logic/trim_sar.json: rtl/trim_sar.sv syn/sar.tcl
	@mkdir -p $(@D)
	yosys -q -l build/logic/trim_sar.log -c syn/sar.tcl

build/logic/trim_sar.spice: build/logic/trim_sar.json scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py $< --top trim_sar --kit-spice $(KIT_SPICE) --out $@

SAR_CONFIG := build/sar/config.toml

sar-timing: all layout build/logic/trim_sar.spice
	@mkdir -p $(dir $(SAR_CONFIG))
	printf 'include = "$(CONFIG)"\nname = "vecmod-sar"\n\n[[bench]]\nname = "sar_timing"\ncommand = "$(PYTHON) scripts/sar_timing.py"\ncell = [$(foreach c,$(CELLS),"$(c)",)]\n' > $(SAR_CONFIG)
	signoff sim $(SAR_CONFIG) sar_timing --corner $(CORNER) --samples 0 --out build/sar/run -j 1

WAKE_CONFIG := build/wake_selft/config.toml

wake-selft: all layout
	@mkdir -p $(dir $(WAKE_CONFIG))
	printf 'include = "$(CONFIG)"\nname = "vecmod-wake-selft"\n\n[[bench]]\nname = "wake_selft"\ncommand = "$(PYTHON) scripts/wake_selft.py"\ncell = [$(foreach c,$(CELLS),"$(c)",)]\nminutes = 60\n' > $(WAKE_CONFIG)
	signoff sim $(WAKE_CONFIG) wake_selft --corner $(CORNER) --samples 0 --out build/wake_selft/run -j 1

# drawn cells, from the kit's PCells
DRAWN := vga dac4
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_TECH) GDS_OUT=$@ klayout -zz -r $<
	@test -s $@

# decoder table from the macro's gain law at typical; both files are committed
GAINLAW_RUN := build/signoff/vecmod.sim.gainlaw/spec/gainlaw/typ_1p20V_27C/gainlaw.csv

gainlaw: all layout
	signoff sim $(CONFIG) gainlaw --corner typ_1p20V_27C
	cp $(GAINLAW_RUN) rtl/gainlaw_typ.csv

table:
	$(PYTHON) scripts/phase_table.py --law rtl/gainlaw_typ.csv --out rtl/phase_table.svh

test: all
	$(PYTHON) -m pytest -q tests

signoff: all layout
	signoff run $(CONFIG)

typ: all layout
	signoff sim $(CONFIG) states --corner $(CORNER)

clean:
	rm -rf build

# trim logic around the model in Icarus, and through the OpenROAD flow
logic-bench:
	$(PYTHON) scripts/logic_bench.py

flow:
	$(PYTHON) scripts/flow_bench.py

# datasheet from the last sign-off run, named for example RUN_NAME="clean-clone .ci/run of commit abc1234"
RUN_NAME ?=

datasheet:
	$(PYTHON) scripts/datasheet.py build/signoff/vecmod --run-name "$(RUN_NAME)"

# the README's test command
check: test layout
	signoff run signoff/dac4.toml
	signoff run signoff/vga.toml
	signoff run $(CONFIG)

# crossed corners, outside CI; the table goes to build/crossed/table.txt
# CROSSED_BENCHES picks some of the testbenches, all by default
CROSSED_JOBS ?= 4
CROSSED_BENCHES ?=

crossed: all layout
	$(PYTHON) scripts/crossed.py config build/crossed/crossed.toml
	$(PYTHON) scripts/crossed.py run build/crossed/crossed.toml $(CROSSED_JOBS) $(CROSSED_BENCHES)
	$(PYTHON) scripts/crossed.py table build/crossed | tee build/crossed/table.txt

# long records on the model, outside CI; each writes build/records/NAME/results.txt
RECORD_CONFIG := build/records/frequency.toml
RECORD_SIM := build/records/frequency_sim
RECORD_DRAWS ?= 1000
RECORD_SEED ?= 1

# the gain law from 26.5 to 29.5 GHz at typical, in one ngspice run on one core
record-frequency: all layout
	$(PYTHON) scripts/records.py config $(RECORD_CONFIG)
	signoff sim $(RECORD_CONFIG) gainlaw_frequency --corner typ_1p20V_27C -j 1 --out $(RECORD_SIM)
	$(PYTHON) scripts/records.py frequency $(RECORD_SIM)/spec/gainlaw_frequency/typ_1p20V_27C

record-mismatch:
	$(PYTHON) scripts/records.py mismatch --draws $(RECORD_DRAWS) --seed $(RECORD_SEED)

record-offset:
	$(PYTHON) scripts/records.py offset
