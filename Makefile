CONFIG := signoff/molvga.toml
CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml))
BENCHES := sparam function noise bias_loop
PYTHON ?= python3
JOBS ?= 2

# Recorded runs have their own configuration under signoff/runs/, which CONFIGS does not reach.
RUNS_CONFIG := signoff/runs/molvga_runs.toml
MISMATCH_SAMPLES := 300
CROSSINGS := tt ss_cold_2v625 ff_hot_2v375 tt_passives_wcs tt_passives_bcs ss_hot_passives_bcs ff_cold_passives_wcs
CROSSING_BENCHES := bias range sparam noise
TEMPERATURES := -20,-5,10,25,40,55,70,85
ADMITTANCE_NOTE := The g and b columns are the conductance and susceptance in mS. out_high and out_low look into OUT \
  of molvga_out in each range, and load looks into the output coil cell with its 50 ohm load.
SELFHEATING_NOTE := ce_out_ma and ce_in_ma are the summed collector currents of the output and input CE devices, \
  rise_out_k and rise_in_k their mean junction temperature rise above ambient, and supply_ma the VCC pin current.

.PHONY: results test check signoff mismatch crossings admittance selfheating clean layout

# TYPICAL CORNER
# Every bench runs, and each keeps its command, output and exit status beside its folder.
# signoff sim exits 1 for a missed row as well as for a failed run, so molvga.runs tells them
# apart and exits non-zero only for a failed run.
results: layout
	@mkdir -p build/results
	@for bench in $(BENCHES); do \
	  run="signoff sim $(CONFIG) $$bench --corner tt -j $(JOBS) --out build/results/$$bench"; \
	  $(PYTHON) -m molvga.runs revision > build/results/$$bench.revision; \
	  echo "$$run" | tee build/results/$$bench.command; \
	  $$run > build/results/$$bench.log 2>&1; echo $$? > build/results/$$bench.status; \
	done
	@$(PYTHON) -m molvga.runs results $(addprefix build/results/,$(BENCHES))

# DRAWN OUTPUT STAGE
layout:
	$(PYTHON_EXE) layout/molvga_out.py

# CI
test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff

# RECORDED OUTSIDE CI
# A record replaces the one in doc/runs/ whenever it could be written, failed runs included,
# and make then exits non-zero if any run failed.
mismatch: layout
	@mkdir -p build/runs doc/runs
	@run="signoff sim $(CONFIG) sparam --corner tt --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out build/runs/mismatch"; \
	  $(PYTHON) -m molvga.runs revision | tee build/runs/mismatch.revision; \
	  echo "$$run" | tee build/runs/mismatch.command; \
	  $$run > build/runs/mismatch.log 2>&1; echo $$? > build/runs/mismatch.status
	@$(PYTHON) -m molvga.runs mismatch build/runs/mismatch --config $(CONFIG) --samples $(MISMATCH_SAMPLES) \
	  > build/runs/mismatch.txt; status=$$?; \
	  if [ $$status -le 1 ]; then cp build/runs/mismatch.txt doc/runs/mismatch.txt; cat doc/runs/mismatch.txt; fi; \
	  exit $$status

crossings: layout
	@mkdir -p build/runs/crossings doc/runs
	@for corner in $(CROSSINGS); do \
	  run="signoff sim $(RUNS_CONFIG) $(CROSSING_BENCHES) --corner $$corner --samples 0 -j $(JOBS) --out build/runs/crossings/$$corner"; \
	  $(PYTHON) -m molvga.runs revision | tee build/runs/crossings/$$corner.revision; \
	  echo "$$run" | tee build/runs/crossings/$$corner.command; \
	  $$run > build/runs/crossings/$$corner.log 2>&1; echo $$? > build/runs/crossings/$$corner.status; \
	done
	@$(PYTHON) -m molvga.runs crossings --config $(RUNS_CONFIG) --benches "$(CROSSING_BENCHES)" \
	  $(addprefix build/runs/crossings/,$(CROSSINGS)) \
	  > build/runs/crossings.txt; status=$$?; \
	  if [ $$status -le 1 ]; then cp build/runs/crossings.txt doc/runs/crossings.txt; cat doc/runs/crossings.txt; fi; \
	  exit $$status

admittance: layout
	@mkdir -p build/runs doc/runs
	@run="signoff sim $(RUNS_CONFIG) admittance --corner tt -j $(JOBS) --out build/runs/admittance"; \
	  $(PYTHON) -m molvga.runs revision | tee build/runs/admittance.revision; \
	  echo "$$run" | tee build/runs/admittance.command; \
	  $$run > build/runs/admittance.log 2>&1; echo $$? > build/runs/admittance.status
	@$(PYTHON) -m molvga.runs sweep build/runs/admittance --bench admittance --target admittance \
	  --title "Admittance looking into OUT of molvga_out at 60 GHz" --note "$(ADMITTANCE_NOTE)" \
	  > build/runs/admittance.txt; status=$$?; \
	  if [ $$status -le 1 ]; then cp build/runs/admittance.txt doc/runs/admittance.txt; cat doc/runs/admittance.txt; fi; \
	  exit $$status

selfheating: layout
	@mkdir -p build/runs doc/runs
	@run="signoff sim $(RUNS_CONFIG) selfheating --corner tt --at temp=$(TEMPERATURES) -j $(JOBS) --out build/runs/selfheating"; \
	  $(PYTHON) -m molvga.runs revision | tee build/runs/selfheating.revision; \
	  echo "$$run" | tee build/runs/selfheating.command; \
	  $$run > build/runs/selfheating.log 2>&1; echo $$? > build/runs/selfheating.status
	@$(PYTHON) -m molvga.runs sweep build/runs/selfheating --bench selfheating --target selfheating \
	  --title "CE currents and junction temperature rise from -20 to 85 C" --note "$(SELFHEATING_NOTE)" \
	  > build/runs/selfheating.txt; status=$$?; \
	  if [ $$status -le 1 ]; then cp build/runs/selfheating.txt doc/runs/selfheating.txt; cat doc/runs/selfheating.txt; fi; \
	  exit $$status

clean:
	rm -rf build
