# TOOLS
PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := vitsa_bias vitsa_ota vitsa_cmfb vitsa_fbnet
GDS := $(CELLS:%=build/gds/%.gds)

# CROSSINGS, run once outside CI
CROSSING_CORNERS := ff_low sf_cold fs_cold ss_bcs ff_wcs
CROSSING_BENCHES := startup loop cmloop transfer margins
CROSSING_AT := vrail=0.75,0.9 --at gsel=0,1

# SCHEMATIC OFFSET, run once outside CI
OFFSET_RUN := signoff/vitsa.toml transfer --schematic --samples 50 -j 2

# RECORDS WITH THE FITTED MODEL, run outside CI
RECORD_RUNS := "staircase --corner tt,ss_cold,ff_hot --at vrail=0.75,0.9" \
  "spectrum --corner tt,ss_cold,ff_hot --at vrail=0.75,0.9" \
  "calibration --corner tt --at vrail=0.75,0.9 --samples 5" \
  "staircase_b --corner tt,ss_cold,ff_hot --at vrail=0.75,0.9 --at gsel=1" \
  "spectrum_b --corner tt,ss_cold,ff_hot --at vrail=0.75,0.9 --at gsel=1" \
  "switch --corner tt,ss_cold,ff_hot --at vrail=0.75,0.9"

.PHONY: all gds model sim test pytest rules signoff pending crossings offset records rc-record pictures datasheet clean

# BUILD
all: gds model
	@for c in $(wildcard signoff/*.toml) records/vitsa_rc.toml records/vitsa_records.toml; do $(SIGNOFF) validate $$c || exit 1; done
	$(PYTHON) -m compileall -q measure layout

gds: $(GDS)

model: build/model/vitsa_ota.osdi

build/model/vitsa_ota.osdi: model/vitsa_ota.va
	@mkdir -p build/model
	openvaf model/vitsa_ota.va -o build/model/vitsa_ota.osdi

build/gds/%.gds: layout/%.py layout/drawing.py
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/$*.py $@

sim: all
	$(SIGNOFF) sim signoff/vitsa.toml channel --corner tt

pytest: all
	$(PYTHON) -m pytest -q tests

rules: gds
	$(KLAYOUT_PYTHON) layout/rules.py $(GDS)

# SIGN-OFF
signoff: all
	@for c in $(CONFIGS); do $(SIGNOFF) run $$c || exit 1; done

pending:
	@echo "signoff/pending, figures not met yet and parts not built yet:"
	@cat signoff/pending

test: pytest rules signoff pending

# RECORDS OUTSIDE CI
crossings: all
	@mkdir -p build/crossings
	@for b in $(CROSSING_BENCHES); do for c in $(CROSSING_CORNERS); do \
	  echo "signoff sim crossings/vitsa_crossings.toml $$b --corner $$c --at $(CROSSING_AT) --samples 0 -j 4"; \
	  $(SIGNOFF) sim crossings/vitsa_crossings.toml $$b --corner $$c --at $(CROSSING_AT) --samples 0 -j 4 \
	    --out build/crossings/$$b.$$c > build/crossings/$$b.$$c.log 2>&1; \
	  grep -E "^$$b |^row " build/crossings/$$b.$$c.log; \
	done; done | tee build/crossings/summary.log

# signoff sim keeps its runs in build/signoff/vitsa.sim.transfer, which the next sim of that bench
# empties, so the table and values are copied beside the log.
offset: all
	@mkdir -p build/records
	@echo "signoff sim $(OFFSET_RUN)" | tee build/records/offset.log
	@$(SIGNOFF) sim $(OFFSET_RUN) >> build/records/offset.log 2>&1 || { tail -n 20 build/records/offset.log; exit 1; }
	@cp build/signoff/vitsa.sim.transfer/spec/table.md build/records/offset.table.md
	@cp build/signoff/vitsa.sim.transfer/spec/values.csv build/records/offset.values.csv
	@grep -E "^(row |Not a sign-off)" build/records/offset.log

# Each command is kept in build/records/commands.txt, from which the report quotes it. A failed
# run does not stop the others: the report lists it, and the target fails after the report.
records: all
	@mkdir -p build/records
	@rm -f build/records/commands.txt
	@failed=0; for r in $(RECORD_RUNS); do \
	  echo "signoff sim records/vitsa_records.toml $$r -j 3" | tee -a build/records/commands.txt; \
	  $(SIGNOFF) sim records/vitsa_records.toml $$r -j 3 || failed=1; \
	done; \
	$(PYTHON) -m measure.records report && exit $$failed

# The drawn OTA with its wire resistance in the channel, recorded in the design notes
RC_RUN := records/vitsa_rc.toml transfer supply --corner tt,ss_cold,ff_hot --at vrail=0.75,0.9 --samples 0 -j 3
rc-record: all
	@mkdir -p build/records
	@echo "signoff sim $(RC_RUN)" | tee build/records/rc.log
	@$(SIGNOFF) sim $(RC_RUN) --out build/records/rc >> build/records/rc.log 2>&1 || { tail -n 20 build/records/rc.log; exit 1; }
	@grep -E "^(transfer|supply) " build/records/rc.log

pictures: gds
	$(KLAYOUT_PYTHON) layout/plot_layout.py $(GDS)

datasheet:
	$(PYTHON) doc/plot_datasheet.py build

clean:
	rm -rf build
	find measure tests layout -name __pycache__ -type d -prune -exec rm -rf {} +
