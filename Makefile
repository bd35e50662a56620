SHELL := bash
CONFIG := signoff/amrpll.toml
BENCH ?= loop_tran
CORNER ?= tt
# One sign-off run a core, so that no bench shares its core and every time-out holds on two cores as on eight
JOBS ?= $(shell nproc)

.PHONY: ci test layout signoff pending sim behavioural behavioural-view plots loop-fine

PYTHON_EXE ?= python3
LAYOUT := build/layout/cml_div2.gds

ci: test layout signoff pending

test:
	python3 -m pytest -q tests

layout:
	$(PYTHON_EXE) layout/cml_div2.py $(LAYOUT)

# The logic through the stock OpenROAD flow, outside CI (signoff runs it as the flow bench)
.PHONY: flow
flow:
	python3 flow/run.py --out build/flow

signoff: layout
	mkdir -p build
	set -o pipefail; signoff run -j $(JOBS) signoff/cml_div2.toml | tee build/signoff_cml_div2.log
	set -o pipefail; signoff run -j $(JOBS) $(CONFIG) | tee build/signoff.log

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

behavioural:
	mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../benches/behavioural_loop.sp > behavioural_loop.log
	python3 model/phase_error.py build/behavioural/behavioural_loop.txt 1.0 10e-9

# The behavioural view of the IP against the RTL in Icarus, with the testbench's log
behavioural-view:
	python3 -m pytest -q -rP tests/test_behavioural_model.py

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

# Each block's shortest bench at the crossings of the specification's ranges, outside CI (about an hour on 2 cores,
# estimated from its parts' runs on 2 to 5 cores)
crossings: layout
	python3 benches/crossings.py -j 2

# The two crossing cases that failed and were mended: vco_range at C (varactor overflow in an operating
# point) and loop at D (the oscillator noise kicks' gap), each about 10 minutes on one core
.PHONY: crossing-vco-range-c crossing-loop-d
crossing-vco-range-c: layout
	python3 benches/crossings.py --bench vco_range --crossing C -j 1

crossing-loop-d: layout
	python3 benches/crossings.py --bench loop --crossing D -j 1

# The pump bench with vdd_cp 10 mV under vdd_bias, beside the same bench on one supply, outside CI
pump-supply-offset: layout
	signoff sim $(CONFIG) pump --corner tt,slow -j 2 --out build/pump_supply_offset/one_supply
	VDD_CP_OFFSET_MV=-10 signoff sim $(CONFIG) pump --corner tt,slow -j 2 --out build/pump_supply_offset/vdd_cp_minus_10mv

# A copy of the tree's files with the patch $(2) applied, in the folder $(1), and its divider drawn
define patched_tree
	rm -rf $(1)
	mkdir -p $(1)
	git ls-files -z --cached --others --exclude-standard | rsync -a --from0 --files-from=- --ignore-missing-args ./ $(1)/
	cd $(1) && patch -p1 < $(2)
	$(MAKE) -C $(1) layout
endef

# The bench $(3) at tt, slow and fast on a copy in build/fault_$(1)/tree patched by $(2), with the row $(4)
define fault_run
	$(call patched_tree,build/fault_$(1)/tree,$(2))
	-cd build/fault_$(1)/tree && signoff sim signoff/amrpll.toml $(3) --corner tt,slow,fast -j 3 --out build/signoff/fault_$(1)
	cat build/fault_$(1)/tree/build/signoff/fault_$(1)/spec/table.md
	grep -E "^(row|$(4))," build/fault_$(1)/tree/build/signoff/fault_$(1)/spec/values.csv
endef

# FAULTS OUTSIDE CI
# Each reruns a long bench at three corners, so CI aims its own faults at short benches instead.
.PHONY: fault-integral-path fault-calibration-leg fault-bank-bits fault-filter-resistor

# The integral pump cut from vi (loop_tran, about 30 minutes on 3 cores), which must miss the static offset
fault-integral-path:
	$(call fault_run,integral_path,tests/faults/integral_path_cut.patch,loop_tran,lock_offset)

# The calibration leg with its devices doubled (loop, about 13 CPU minutes), which must miss the bandwidth
fault-calibration-leg:
	$(call fault_run,calibration_leg,tests/faults/calibration_leg_double.patch,loop,bandwidth)

# The bank's bits reversed (vco_range, about 11 CPU minutes), which must miss the band overlap
fault-bank-bits:
	$(call fault_run,bank_bits,tests/faults/bank_bits_reversed.patch,vco_range,band_overlap)

# The filter resistor at half length (loop, about 14 CPU minutes). The calibration measures the gain
# through the same resistor, so the slip is trimmed back or flagged by cal_fail.
fault-filter-resistor:
	$(call fault_run,filter_resistor,tests/faults/filter_resistor_half.patch,loop,bandwidth)
