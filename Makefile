CONFIG := signoff/molvga.toml
CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml))
BENCHES := sparam function noise bias_loop
PYTHON ?= python3

.PHONY: results test check signoff mismatch clean layout

# TYPICAL CORNER
results:
	@mkdir -p build
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt > build/$$bench.tt.log 2>&1 || { cat build/$$bench.tt.log; exit 1; }; \
	done
	@for bench in $(BENCHES); do echo "## $$bench"; cat build/signoff/molvga.sim.$$bench/spec/table.md; echo; done

# DRAWN OUTPUT STAGE
layout:
	$(PYTHON_EXE) layout/molvga_out.py

# CI
test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff

# RECORDED OUTSIDE CI
mismatch:
	signoff sim $(CONFIG) sparam --corner tt --samples 300 | tee doc/runs/mismatch300.txt

clean:
	rm -rf build
