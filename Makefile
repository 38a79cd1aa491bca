# velgain VGA: typical-corner benches, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/vga.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := gain ac_max offset offset_mixer hd3 power noise tran loop startup
STAMP := build/.python-packages

.PHONY: all test gmid law blocks crossings clean

all: $(STAMP)
	@mkdir -p build/typical
	@for bench in $(BENCHES); do \
	  echo "== $$bench (tt)"; \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 > build/typical/$$bench.log 2>&1; status=$$?; \
	  grep -E '^[a-z_0-9]+ tt:' build/typical/$$bench.log || tail -5 build/typical/$$bench.log; \
	  [ $$status -eq 0 ] || echo "signoff sim $$bench exited with $$status: a row missed at tt or the run failed, see build/typical/$$bench.log"; \
	done
	$(PYTHON) scripts/report.py --typical --plot build/gain_vs_vctrl_tt.png

test: $(STAMP)
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

gmid: $(STAMP)
	$(PYTHON) scripts/gmid.py --out build/gmid

law: $(STAMP)
	$(PYTHON) scripts/law_sweep.py

# block benches at the three corners: the chain's ceiling and floor, HD3 against forced vg, the law, the servo
BLOCKS := chain hd3_vg law servo
blocks: $(STAMP)
	@mkdir -p build/blocks
	@for bench in $(BLOCKS); do for corner in tt slow_cold fast_hot; do \
	  echo "== $$bench ($$corner)"; \
	  signoff sim benches/blocks/blocks.toml $$bench --corner $$corner --samples 0 --out build/blocks/$$bench.$$corner > build/blocks/$$bench.$$corner.log 2>&1 \
	    || echo "signoff sim $$bench at $$corner failed, see build/blocks/$$bench.$$corner.log"; \
	  grep -E '^[a-z_0-9]+ [a-z_]+:' build/blocks/$$bench.$$corner.log || tail -3 build/blocks/$$bench.$$corner.log; \
	done; done

# once outside CI: the shortest benches at the crossings of the specification's ranges
CROSSINGS := ss_hot_low_rwcs ff_hot_low ss_cold_low_pbcs ff_hot_high_pwcs tt_cm_low tt_cm_high
crossings: $(STAMP)
	@mkdir -p build/crossings
	@for bench in gain hd3 offset; do for corner in $(CROSSINGS); do \
	  signoff sim crossings/vga_crossings.toml $$bench --corner $$corner --samples 0 --out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.log 2>&1; \
	  grep -E '^[a-z_0-9]+ [a-z_]+:' build/crossings/$$bench.$$corner.log || tail -3 build/crossings/$$bench.$$corner.log; \
	done; done

$(STAMP): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

clean:
	rm -rf build
