SHELL := bash
CONFIG := signoff/amrpll.toml
BENCH ?= loop_tran
CORNER ?= tt

.PHONY: ci test layout signoff pending sim behavioural plots loop-fine

PYTHON_EXE ?= python3
LAYOUT := build/layout/cml_div2.gds

ci: test layout signoff pending

test:
	python3 -m pytest -q tests

layout:
	$(PYTHON_EXE) layout/cml_div2.py $(LAYOUT)

signoff: layout
	mkdir -p build
	set -o pipefail; signoff run signoff/cml_div2.toml | tee build/signoff_cml_div2.log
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

RUN := build/signoff/amrpll/spec

plots:
	python3 doc/plots.py lock $(RUN)/loop_tran/tt tt doc/lock_transient_tt.png
	python3 doc/plots.py noise $(RUN)/loop/tt/phase_noise.csv tt doc/phase_noise_tt.png
	python3 doc/plots.py tuning doc/tuning_curves.png tt=$(RUN)/vco_range/tt/run.log \
		slow=$(RUN)/vco_range/slow/run.log fast=$(RUN)/vco_range/fast/run.log
	python3 layout/plot_layout.py $(LAYOUT) doc/cml_div2_layout.png

# The closed loop at half the CI time step, outside CI (about 17 CPU minutes)
loop-fine:
	signoff sim $(CONFIG) loop_tran --corner tt -D loop_step=6.25e-12 --out build/signoff/loop_tran_fine
