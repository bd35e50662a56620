SHELL := bash
CONFIG := signoff/amrpll.toml
BENCH ?= loop_tran
CORNER ?= tt

.PHONY: ci test signoff pending sim behavioural plots

ci: test signoff pending

test:
	python3 -m pytest -q tests

signoff:
	mkdir -p build
	set -o pipefail; signoff run $(CONFIG) | tee build/signoff.log

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

behavioural:
	mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../benches/behavioural_loop.sp > behavioural_loop.log
	python3 model/phase_error.py build/behavioural/behavioural_loop.txt 1.0 10e-9

plots:
	python3 doc/plots.py build/signoff/amrpll/spec/loop_tran/tt doc/lock_transient_tt.png
