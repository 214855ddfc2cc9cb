CONFIG := signoff/molvga.toml
CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml))
BENCHES := sparam function noise bias_loop
PYTHON ?= python3
JOBS ?= 2

# Recorded runs have their own configuration under signoff/runs/, which CONFIGS does not reach.
RUNS_CONFIG := signoff/runs/molvga_runs.toml
# corner:samples; the typical corner's record is doc/runs/mismatch.txt, the others mismatch_CORNER.txt
MISMATCH_RUNS := tt:300 ss_hot:100 ff_hot:100
CROSSINGS := tt ss_cold_2v625 ff_hot_2v375 tt_passives_wcs tt_passives_bcs ss_hot_passives_bcs ff_cold_passives_wcs
CROSSING_BENCHES := bias range sparam noise
TEMPERATURES := -20,-5,10,25,40,55,70,85
ADMITTANCE_NOTE := The g and b columns are the conductance and susceptance in mS. out_high and out_low look into OUT \
  of molvga_out in each range, and load looks into the output coil cell with its 50 ohm load.
SELFHEATING_NOTE := ce_out_ma and ce_in_ma are the summed collector currents of the output and input CE devices, \
  rise_out_k and rise_in_k their mean junction temperature rise above ambient, and supply_ma the VCC pin current.

.PHONY: results test check signoff mismatch crossings admittance selfheating clean layout touchstone datasheet compression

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
	@status=0; for pair in $(MISMATCH_RUNS); do \
	  corner=$${pair%%:*}; samples=$${pair##*:}; name=mismatch_$$corner; \
	  record=doc/runs/$$name.txt; [ $$corner = tt ] && record=doc/runs/mismatch.txt; \
	  run="signoff sim $(CONFIG) sparam --corner $$corner --samples $$samples -j $(JOBS) --out build/runs/$$name"; \
	  $(PYTHON) -m molvga.runs revision | tee build/runs/$$name.revision; \
	  echo "$$run" | tee build/runs/$$name.command; \
	  $$run > build/runs/$$name.log 2>&1; echo $$? > build/runs/$$name.status; \
	  $(PYTHON) -m molvga.runs mismatch build/runs/$$name --config $(CONFIG) --samples $$samples \
	    > build/runs/$$name.txt; done_status=$$?; \
	  if [ $$done_status -le 1 ]; then cp build/runs/$$name.txt $$record; cat $$record; fi; \
	  [ $$done_status -gt $$status ] && status=$$done_status; \
	done; exit $$status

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

# Each level is the available power of the source in dBm, 1 dB apart around the 1 dB compression
# point, and each corner is one signoff sim. A level takes 1 to 1.5 minutes on one core. The model
# bench runs at the same corners, and the record sets its OP1dB beside the transistors'.
COMPRESSION_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
COMPRESSION_LEVELS := -45,-40,-35,-30,-26,-23,-21,-20,-19,-18,-17,-16,-15,-14,-13,-12,-11,-10,-9
comma := ,
empty :=
space := $(empty) $(empty)

compression: layout
	@mkdir -p build/runs/compression doc/runs
	@for corner in $(COMPRESSION_CORNERS); do \
	  rm -rf build/runs/compression/$$corner; \
	  run="signoff sim $(RUNS_CONFIG) compression --corner $$corner --at pin_dbm=$(COMPRESSION_LEVELS) -j $(JOBS) --out build/runs/compression/$$corner"; \
	  $(PYTHON) -m molvga.runs revision | tee build/runs/compression/$$corner.revision; \
	  echo "$$run" | tee build/runs/compression/$$corner.command; \
	  $$run > build/runs/compression/$$corner.log 2>&1; echo $$? > build/runs/compression/$$corner.status; \
	done
	@rm -rf build/runs/compression/model; \
	  run="signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(COMPRESSION_CORNERS)) -j $(JOBS) --out build/runs/compression/model"; \
	  $(PYTHON) -m molvga.runs revision | tee build/runs/compression/model.revision; \
	  echo "$$run" | tee build/runs/compression/model.command; \
	  $$run > build/runs/compression/model.log 2>&1; echo $$? > build/runs/compression/model.status
	@$(PYTHON) -m molvga.compression record $(addprefix build/runs/compression/,$(COMPRESSION_CORNERS)) \
	  --levels=$(COMPRESSION_LEVELS) --config $(RUNS_CONFIG) --model build/runs/compression/model \
	  > build/runs/compression.txt; status=$$?; \
	  if [ $$status -le 1 ]; then cp build/runs/compression.txt doc/runs/compression.txt; cat doc/runs/compression.txt; fi; \
	  exit $$status

# DATASHEET
# The sparam runs of the five corners serve both the Touchstone files and the curves. The function
# run at tt takes about 25 minutes on one core, the model run about 6.
DATASHEET_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

touchstone: layout
	@mkdir -p build/touchstone
	@run="signoff sim $(CONFIG) sparam --corner $(DATASHEET_CORNERS) --samples 0 -j $(JOBS) --out build/touchstone/sparam"; \
	  $(PYTHON) -m molvga.runs revision | tee build/touchstone/sparam.revision; \
	  echo "$$run" | tee build/touchstone/sparam.command; \
	  $$run > build/touchstone/sparam.log 2>&1; echo $$? > build/touchstone/sparam.status
	@$(PYTHON) -m molvga.touchstone build/touchstone/sparam --corners $(DATASHEET_CORNERS) --out build/touchstone

# Every figure is drawn even when another fails, and make then exits non-zero.
datasheet: touchstone
	@mkdir -p build/datasheet
	@run="signoff sim $(CONFIG) function model --corner tt --samples 0 -j $(JOBS) --out build/datasheet/tt"; \
	  $(PYTHON) -m molvga.runs revision | tee build/datasheet/tt.revision; \
	  echo "$$run" | tee build/datasheet/tt.command; \
	  $$run > build/datasheet/tt.log 2>&1; echo $$? > build/datasheet/tt.status
	@status=0; \
	  $(PYTHON) -m molvga.plots sparameters build/touchstone/sparam --out doc/sparameters.png || status=1; \
	  $(PYTHON) -m molvga.plots step-phase build/touchstone/sparam --out doc/step_phase.png || status=1; \
	  $(PYTHON) -m molvga.plots mismatch doc/runs/mismatch.txt --out doc/mismatch.png || status=1; \
	  $(PYTHON) -m molvga.plots settling build/datasheet/tt --out doc/settling.png || status=1; \
	  $(PYTHON) -m molvga.plots compression --record doc/runs/compression.txt --model build/datasheet/tt \
	    --out doc/compression.png || status=1; \
	  $(PYTHON_EXE) layout/molvga_out.py --gds build/datasheet/molvga_out.gds --png doc/molvga_out_layout.png \
	    > build/datasheet/layout.log || status=1; \
	  exit $$status

clean:
	rm -rf build
