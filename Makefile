PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
PYTHON ?= python3
SIGNOFF ?= signoff
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all netlists extracted wake wake-record trim-spread trim-yield dac-linearity noise-spectrum plots crossings layout layout-rules layout-png flow flow-png test unit signoff clean

all: netlists wake

netlists: build/hoylen_sar.spice build/trimdac.checked

# controller: Yosys to sg13g2_stdcell, then SPICE. The netlist is written ahead of its proof,
# so a failed proof removes every view of it to keep a later run from taking them as built.
build/hoylen_sar.v build/hoylen_sar.json &: rtl/hoylen_sar.sv rtl/synth.ys
	mkdir -p build
	test -f $(LIBERTY)
	ln -sf $(LIBERTY) build/sg13g2_stdcell_typ_1p20V_25C.lib
	yosys -q -l build/hoylen_sar.synth.log -s rtl/synth.ys || { rm -f build/hoylen_sar.v build/hoylen_sar.json build/hoylen_sar.spice; exit 1; }

build/hoylen_sar.spice: build/hoylen_sar.json rtl/json_spice.py
	$(PYTHON) rtl/json_spice.py build/hoylen_sar.json $@

# the committed trim dac netlist must equal its generator's output
build/trimdac.checked: circuits/gen_trimdac.py circuits/hoylen_trimdac.sp
	mkdir -p build
	$(PYTHON) circuits/gen_trimdac.py --output build/hoylen_trimdac.sp
	cmp build/hoylen_trimdac.sp circuits/hoylen_trimdac.sp
	touch $@

# drawn core: redrawn every time, since it takes seconds and a fault patches its script
layout:
	mkdir -p build
	$(KLAYOUT) -r layout/hoylen_core.py -rd output=build/hoylen_core.gds

# the whole buffer's benches simulate Magic's extraction with each device's fingers merged.
# Extraction also matches the layout against the schematic, so a layout fault stops here.
extracted: layout
	$(SIGNOFF) extract signoff/hoylen_core.toml hoylen_core
	$(PYTHON) layout/merge_fingers.py build/extracted/hoylen_core.spice build/hoylen_core.merged.spice

layout-rules: layout
	$(PYTHON) layout/rules.py build/hoylen_core.gds hoylen_core \
		--absent TopMetal2 "the core leads the capacitor top plates out on TopMetal1"

layout-png: layout
	$(KLAYOUT) -r layout/picture.py -rd gds=build/hoylen_core.gds -rd png=doc/hoylen_core_layout.png

# controller's netlist through the stock OpenROAD flow, then OpenSTA at its slow and fast
# corners and the logic bench on the routed netlist
flow: build/hoylen_sar.v
	sh flow/run.sh

flow-png: flow
	$(KLAYOUT) -r layout/picture.py -rd gds=build/flow/results/ihp-sg13g2/hoylen_sar/base/6_final.gds -rd png=doc/hoylen_sar_layout.png

# one wake-up at tt with the deck's own load, reference and clock phase
WAKE_RUN := --corner tt --samples 0 --at vref=0.3 --at cload=100p --at clk_phase=0.98u \
	--at ab=0 --at hold=0 --at rsource=1k --at csource=1f

wake: netlists extracted
	$(SIGNOFF) sim signoff/hoylen.toml wake $(WAKE_RUN) --out build/wake > build/wake.log
	@awk -F ' = ' '$$1 == "code" { code = $$2 } $$1 == "offset_mv" { offset = $$2 } \
		$$1 == "settle_us" { settle = $$2 } $$1 == "idd_ua" { idd = $$2 } \
		END { if (code == "" || offset == "" || settle == "" || idd == "") exit 1; \
		printf "wake-up at tt, extracted core (build/wake.log)\n  code %d\n  offset %.3f mV\n  wake time %.2f us\n  supply current %.1f uA\n", \
		code, offset, settle, idd }' build/wake/spec/wake/*/post.log

# wake-ups at ff_hot against the closed-loop levels of their own mismatch samples, and the
# trim yield with the terms that they measure, too long for CI
WAKE_RECORD_SAMPLES ?= 40
WAKE_RECORD_CORES ?= 6

wake-record: netlists extracted
	$(SIGNOFF) sim $(RECORDS) levels --corner ff_hot --samples $(WAKE_RECORD_SAMPLES) -j $(WAKE_RECORD_CORES) --out build/wake-record > build/wake-record.log
	$(PYTHON) -m model.wake_record build/wake-record ff_hot $(WAKE_RECORD_SAMPLES) 1000

# untrimmed offset and trim range over mismatch at ss_cold, too long for CI
SPREAD_SAMPLES ?= 100
SPREAD_CORES ?= 2

trim-spread: netlists extracted
	$(SIGNOFF) sim signoff/hoylen.toml trim --samples $(SPREAD_SAMPLES) -j $(SPREAD_CORES) --out build/trim-spread
	$(PYTHON) benches/spread.py build/trim-spread/spec/trim ss_cold $(SPREAD_SAMPLES)

# the closed-loop error at every trim code at the three corners, nominal and over mismatch samples
RECORD_SAMPLES ?= 100
DAC_SAMPLES ?= 40
RECORD_CORES ?= 4
RECORDS := signoff/records/hoylen_records.toml

dac-linearity: netlists extracted
	$(SIGNOFF) sim $(RECORDS) dac --corner tt,ss_cold,ff_hot --samples 0 -j $(RECORD_CORES) --out build/trim-yield/dac-nominal
	$(SIGNOFF) sim $(RECORDS) dac --corner tt,ss_cold,ff_hot --samples $(DAC_SAMPLES) -j $(RECORD_CORES) --out build/trim-yield/dac

# trim yield over 1000 draws a corner, from the trim bench's spread and the dac samples. The
# trim rows hold the step and range at tt alone, so the sim reads them missed elsewhere by
# design and exits non-zero; the yield script then requires the figures of every sample.
trim-yield: dac-linearity
	$(SIGNOFF) sim signoff/hoylen.toml trim --corner tt,ss_cold,ff_hot --samples $(RECORD_SAMPLES) -j $(RECORD_CORES) --out build/trim-yield/spread > build/trim-yield/spread.log 2>&1 || true
	$(PYTHON) -m model.trim_yield build/trim-yield $(RECORD_SAMPLES) $(DAC_SAMPLES) 1000

# input noise from 1 Hz to 10 MHz at the three corners, the model beside the transistors
noise-spectrum: netlists extracted
	$(SIGNOFF) sim $(RECORDS) spectrum --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/noise-spectrum

# datasheet plots: the tt benches they need, then doc/plots.py with an interpreter that has
# matplotlib. The dac plot also reads the tables that make trim-yield leaves.
PLOT_PYTHON ?= python3

plots: netlists extracted noise-spectrum
	test -d build/trim-yield/dac-nominal/spec/dac && test -d build/trim-yield/dac/spec/dac
	$(SIGNOFF) sim signoff/hoylen.toml ac --corner tt --samples 0 --at ab=0 --at cload=50p,100p,150p -j 3 --out build/plots/ac
	$(SIGNOFF) sim signoff/hoylen.toml ac --corner tt --samples 0 --at ab=1 --at cload=1n,10n -j 2 --out build/plots/ac_ab
	$(SIGNOFF) sim signoff/hoylen.toml step --corner tt --samples 0 --at ab=0 --out build/plots/step
	$(SIGNOFF) sim signoff/hoylen.toml loadstep --corner tt --samples 0 --out build/plots/loadstep
	$(SIGNOFF) sim signoff/hoylen.toml model --corner tt --samples 0 --out build/plots/model
	$(SIGNOFF) sim signoff/hoylen.toml wake $(WAKE_RUN) --out build/plots/wake
	PYTHONPATH=. $(PLOT_PYTHON) doc/plots.py

# each block's shortest bench at the crossings of the specification's ranges, too long for CI
CROSSINGS := ss_cold,ff_hot_low,ss_cold_bcs,ff_hot_wcs
CROSSINGS_CORES ?= 4

# every run goes ahead when a row misses, and the target then fails. The trim rows hold the
# specification's step and range at tt alone, since both follow absolute temperature, so at a
# crossing they read missed by design: the trim run counts as done when it printed its step
# and range at each of the crossings, and its figures are a record, not a gate.
crossings: netlists extracted
	status=0; \
	$(SIGNOFF) sim signoff/crossings/hoylen_crossings.toml startup ac decision noise abstart --corner $(CROSSINGS) --samples 0 -j $(CROSSINGS_CORES) --out build/crossings/blocks || status=1; \
	$(SIGNOFF) sim signoff/crossings/hoylen_crossings.toml wake --corner $(CROSSINGS) --samples 0 --at cload=150p --at vref=0.3 --at clk_phase=0.98u --at ab=0 -j $(CROSSINGS_CORES) --out build/crossings/wake || status=1; \
	$(SIGNOFF) sim signoff/crossings/hoylen_crossings.toml wake --corner $(CROSSINGS) --samples 0 --at ab=1 --at cload=10n --at vref=0.3 --at clk_phase=0.98u --at hold=1 --at vhold=0 \
	  --at rsource=1k --at csource=1f -j $(CROSSINGS_CORES) --out build/crossings/wake_ab || status=1; \
	$(SIGNOFF) sim signoff/crossings/hoylen_crossings.toml trim --corner $(CROSSINGS) --samples 0 -j $(CROSSINGS_CORES) --out build/crossings/trim > build/crossings-trim.log 2>&1; \
	cat build/crossings-trim.log; \
	for corner in $$(echo $(CROSSINGS) | tr , ' '); do \
	  grep -q "^trim $$corner: step_mv=[-0-9.e]*, range_mv=[-0-9.e]*," build/crossings-trim.log \
	    || { echo "crossings: no trim step and range printed at $$corner"; status=1; }; \
	done; \
	exit $$status

# the controller's Icarus benches, as signoff runs them
.PHONY: logic
logic: build/hoylen_sar.v
	$(PYTHON) benches/logic.py
	$(PYTHON) benches/reset.py

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff: netlists extracted
	@test -n "$(CONFIGS)"
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

test: netlists unit layout-rules signoff

clean:
	rm -rf build
