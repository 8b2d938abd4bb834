# ------------------------------------------------------------------
# records.mk   recorded runs too long for CI
# ------------------------------------------------------------------

RECORDS_CONFIG   := benches/records/records.toml
RECORD_SEEDS     := 30
SEEDS            ?= $(RECORD_SEEDS)
SIGNOFF_CORNERS  := tt,slow_cold,fast_hot
CROSSING_CORNERS := ss_bcs_cold ff_bcs_hot_low ff_wcs_hot_low sf fs
STARTUP_AT       := --at temp=-20,100 --at vdd=1.08,1.32
SUMMARY          := $(PYTHON) benches/records/summary.py

# a reduced run never overwrites the committed per-seed files
SEED_CSV := $(if $(filter $(RECORD_SEEDS),$(SEEDS)),doc/records,build/records)
TRIM_CSV := $(SEED_CSV)/trim_bit_weights.csv

# signoff sim exits 1 when a row misses or has no figure; the summary tells
# the two apart, so only a higher status stops the recipe.
JOBS       ?= 2
RECORD_SIM = signoff sim $(RECORDS_CONFIG) -j $(JOBS)

# The stamp taken before the runs holds the commit, the start time and a
# digest of what the runs read, so a netlist rebuilt during a record fails it.
RECORD_STAMP = $(SUMMARY) stamp build/records/$@.started

.PHONY: records crossings startup_seeds release_seeds hold_seeds function_seeds trim_seeds outputs_seeds \
        compliance_sweep trim-report

records: crossings compliance_sweep startup_seeds release_seeds hold_seeds function_seeds trim_seeds outputs_seeds

build/records:
	mkdir -p $@

# ------------------------------------------------------------------
# Shortest benches at the crossings
# ------------------------------------------------------------------

crossings: netlist layout extracted $(VENV)/done | build/records
	$(RECORD_STAMP)
	rm -rf build/records_crossings
	for corner in $(CROSSING_CORNERS); do \
	  $(RECORD_SIM) startup powerup loop line --corner $$corner --samples 0 \
	    --out build/records_crossings/$$corner/nominal; test $$? -le 1 || exit 1; \
	  $(RECORD_SIM) trim outputs --corner $$corner --samples $(SEEDS) \
	    --out build/records_crossings/$$corner/mismatch; test $$? -le 1 || exit 1; \
	done
	$(SUMMARY) crossings build/records_crossings --seeds $(SEEDS) \
	  --corners "$$(echo $(CROSSING_CORNERS) | tr ' ' ',')" \
	  --command "make $@ SEEDS=$(SEEDS)" --started build/records/$@.started --output build/records/$@.txt

# ------------------------------------------------------------------
# Start-up over mismatch seeds
# ------------------------------------------------------------------

startup_seeds: netlist layout extracted $(VENV)/done | build/records
	$(RECORD_STAMP)
	rm -rf build/records_startup_seeds
	$(RECORD_SIM) startup_10us --corner $(SIGNOFF_CORNERS) $(STARTUP_AT) --samples $(SEEDS) \
	  --out build/records_startup_seeds/ramp; test $$? -le 1
	$(RECORD_SIM) startup_1us startup_1ms startup_brownout --corner tt $(STARTUP_AT) --samples $(SEEDS) \
	  --out build/records_startup_seeds/events; test $$? -le 1
	$(SUMMARY) startup_seeds build/records_startup_seeds --seeds $(SEEDS) \
	  --events "ramp/startup_10us:$(SIGNOFF_CORNERS);events/startup_1us:tt;events/startup_1ms:tt;events/startup_brownout:tt" \
	  --command "make $@ SEEDS=$(SEEDS)" --started build/records/$@.started --output build/records/$@.txt

# ------------------------------------------------------------------
# Start-up release, single state and output hold over mismatch seeds
# ------------------------------------------------------------------

RELEASE_CORNERS := slow_cold,fast_hot

release_seeds: netlist layout extracted $(VENV)/done | build/records
	$(RECORD_STAMP)
	rm -rf build/records_release_seeds
	$(RECORD_SIM) release vg_sweep --corner $(RELEASE_CORNERS) --at temp=-20 --at vdd=1.08,1.32 \
	  --samples $(SEEDS) --out build/records_release_seeds; test $$? -le 1
	$(SUMMARY) release_seeds build/records_release_seeds --seeds $(SEEDS) --corners $(RELEASE_CORNERS) \
	  --points=-20/1.08,1.32 --command "make $@ SEEDS=$(SEEDS)" --started build/records/$@.started \
	  --output build/records/$@.txt

hold_seeds: netlist layout extracted $(VENV)/done | build/records
	$(RECORD_STAMP)
	rm -rf build/records_hold_seeds
	$(RECORD_SIM) hold_ramp --corner slow_cold --samples $(SEEDS) --out build/records_hold_seeds; test $$? -le 1
	$(SUMMARY) hold_seeds build/records_hold_seeds --seeds $(SEEDS) --corners slow_cold \
	  --command "make $@ SEEDS=$(SEEDS)" --started build/records/$@.started --output build/records/$@.txt

# ------------------------------------------------------------------
# Production trim and trimmed outputs over mismatch seeds
# ------------------------------------------------------------------

function_seeds: netlist layout extracted $(VENV)/done | build/records
	$(RECORD_STAMP)
	rm -rf build/records_function_seeds
	$(RECORD_SIM) function trimmed --corner $(SIGNOFF_CORNERS) --samples $(SEEDS) \
	  --out build/records_function_seeds; test $$? -le 1
	$(SUMMARY) function_seeds build/records_function_seeds --seeds $(SEEDS) --corners $(SIGNOFF_CORNERS) \
	  --command "make $@ SEEDS=$(SEEDS)" --started build/records/$@.started --output build/records/$@.txt

# ------------------------------------------------------------------
# Trim bit weights over mismatch seeds
# ------------------------------------------------------------------

trim_seeds: netlist layout extracted $(VENV)/done | build/records
	$(RECORD_STAMP)
	rm -rf build/records_trim_seeds
	$(RECORD_SIM) trim_codes --corner $(SIGNOFF_CORNERS) --samples $(SEEDS) \
	  --out build/records_trim_seeds; test $$? -le 1
	$(SUMMARY) trim_seeds build/records_trim_seeds --seeds $(SEEDS) --corners $(SIGNOFF_CORNERS) --csv $(TRIM_CSV) \
	  --command "make $@ SEEDS=$(SEEDS)" --started build/records/$@.started --output build/records/$@.txt

# ------------------------------------------------------------------
# Untrimmed outputs and offset over mismatch seeds
# ------------------------------------------------------------------

outputs_seeds: netlist layout extracted $(VENV)/done | build/records
	$(RECORD_STAMP)
	rm -rf build/records_outputs_seeds
	$(RECORD_SIM) outputs --corner $(SIGNOFF_CORNERS) --samples $(SEEDS) \
	  --out build/records_outputs_seeds; test $$? -le 1
	$(SUMMARY) outputs_seeds build/records_outputs_seeds --seeds $(SEEDS) --corners $(SIGNOFF_CORNERS) \
	  --csv $(SEED_CSV)/outputs_seeds.csv \
	  --command "make $@ SEEDS=$(SEEDS)" --started build/records/$@.started --output build/records/$@.txt

# ------------------------------------------------------------------
# Output compliance
# ------------------------------------------------------------------

compliance_sweep: netlist layout extracted $(VENV)/done | build/records
	$(RECORD_STAMP)
	rm -rf build/records_compliance_sweep
	$(RECORD_SIM) compliance --corner $(SIGNOFF_CORNERS) --out build/records_compliance_sweep; test $$? -le 1
	$(SUMMARY) compliance_sweep build/records_compliance_sweep --corners $(SIGNOFF_CORNERS) \
	  --command "make $@" --started build/records/$@.started --output build/records/$@.txt

# ------------------------------------------------------------------
# Production trim report over model dies
# ------------------------------------------------------------------

# The model bench fits the nominal model at each corner; the dies take their
# sigmas from the committed 30-seed records, and a missing one stops the report.
trim-report: netlist layout extracted $(VENV)/done | build/records
	rm -rf build/records_trim_report
	$(RECORD_SIM) model --corner $(SIGNOFF_CORNERS) --out build/records_trim_report; test $$? -le 1
	$(VENV)/bin/python benches/records/trim_report.py build/records_trim_report --corners $(SIGNOFF_CORNERS) \
	  --outputs doc/records/outputs_seeds.csv --weights doc/records/trim_bit_weights.csv \
	  --plot doc/trim_report.png --output build/records/trim_report.txt
