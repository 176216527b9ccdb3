# Pennant-clock: set-up, benches, tests and sign-off.
#   make setup       Python packages into build/venv (numpy, scipy, control, matplotlib, pytest)
#   make lock        the main job: the whole transistor loop at ss (loop bench) and its plot
#   make test        the tests: pytest, then the whole sign-off run (its own verdict decides)
#   make func        every block's standalone functional bench at tt (each must print func_ok = 1)
#   make loop-swaps  the first loop's swap study at tt: stand-ins swapped for transistors
#   make noise       the noise bench at ss and its plot of phase noise by source
#   make noise-noinj the same estimate at tt with the VCO's N-path coupling off (no row)
SHELL := /bin/bash
PY := build/venv/bin/python
SIM := signoff sim signoff/pennant.toml
CORNER ?= tt
FUNC := bias pfd cp preset div fcnt vco vcocell vlbf npf nocg dac wcomp obuf

.PHONY: setup lock test pytest signoff func $(addprefix func-,$(FUNC)) loop-swaps readme pending noise noise-noinj

setup: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the whole transistor loop at ss, which CI's loop bench replaces by two runs (over 30 minutes)
LOCK_CORNER ?= ss
lock: setup
	$(SIM) loop_whole --corner $(LOCK_CORNER) --out build/lock/$(LOCK_CORNER)
	$(PY) tools/plot_lock.py build/lock/$(LOCK_CORNER)/spec/loop_whole/$(LOCK_CORNER)/loop_cycles.csv doc/img/lock_$(LOCK_CORNER).png

# phase noise by source at ss (estimate) and the coupling's worth at tt
NOISE_CORNER ?= ss
noise: setup
	$(SIM) noise --corner $(NOISE_CORNER) --out build/noise/$(NOISE_CORNER)
	$(PY) tools/plot_noise.py build/noise/$(NOISE_CORNER)/spec/noise/$(NOISE_CORNER)/noise_spectra.csv doc/img/phase_noise_$(NOISE_CORNER).png

noise-noinj: setup
	$(SIM) noise_noinj --corner tt --out build/noise/noinj_tt

pytest: setup
	$(PY) -m pytest -q tests

signoff: setup
	signoff run signoff/pennant.toml

test: pytest signoff

# A functional bench passes when every run of its deck printed func_ok = 1 in its log (signoff
# sim's summary line is cut short) and signoff sim itself reported no failed run.
func: $(addprefix func-,$(FUNC))

# Both directions where a bench has them: REF leading and FB leading for the detector, every
# ratio in use for the divider, at 4 GHz and at the VCO's top at tt (6.8 GHz), at both temperature ends.
AT_pfd := --at skew=50e-12,-50e-12,1e-9,-1e-9 --at rst=0,1
AT_div := --at ndiv=12,13,14,15,16,17,18 --at fin=4e9,6.8e9 --at temp=-40,125
AT_fcnt := --at ndiv=17 --at hold=1,0
# The N-path clock and filter at both ends of the range, the filter in band and 10 % either side.
AT_nocg := --at fclk=3e9,4.5e9
AT_npf := --at fclk=3e9,4.5e9 --at dtone=-0.1,0,0.1

$(addprefix func-,$(FUNC)): func-%: setup
	@mkdir -p build/func
	$(SIM) func_$* --corner $(CORNER) $(AT_$*) --out build/func/$*-$(CORNER) | tee build/func/$*-$(CORNER).txt; \
	  test $${PIPESTATUS[0]} -eq 0 || { echo "func_$*: a run failed at $(CORNER)"; exit 1; }
	@logs=$$(find build/func/$*-$(CORNER)/spec -name run.log); test -n "$$logs" || { echo "func_$*: no run log"; exit 1; }; \
	  for log in $$logs; do grep -Eq '^func_ok = 1$$' $$log && ! grep -Eq '^func_ok = [^1]' $$log \
	    || { echo "func_$*: func_ok is not 1 in $$log"; exit 1; }; done; echo "func_$*: func_ok = 1 at $(CORNER)"

# The divider at both ends of its rate: the band search's low trials at ss, 125 C and the VCO's
# top at ff, -40 C, every ratio in use and both ends of the range (about 3 CPU-hours and 30 CPU-minutes)
DIV_N := 8,12,13,14,15,16,17,18,31
AT_div-low := --corner ss --at temp=125 --at fin=1.2e9,1.6e9,2e9,2.5e9 --at ndiv=$(DIV_N)
AT_div-top := --corner ff --at temp=-40 --at fin=9e9,9.5e9,10e9 --at ndiv=$(DIV_N)
DIV_JOBS ?= 2
DIV_OUT ?= build/func
.PHONY: func-div-low func-div-top
func-div-low func-div-top: func-div-%: setup
	@mkdir -p $(DIV_OUT)
	$(SIM) func_div $(AT_div-$*) -j $(DIV_JOBS) --out $(DIV_OUT)/div-$* | tee $(DIV_OUT)/div-$*.txt; \
	  test $${PIPESTATUS[0]} -eq 0 || { echo "func_div-$*: a run failed"; exit 1; }
	@logs=$$(find $(DIV_OUT)/div-$*/spec -name run.log); test -n "$$logs" || { echo "func_div-$*: no run log"; exit 1; }; \
	  for log in $$logs; do grep -Eq '^func_ok = 1$$' $$log && ! grep -Eq '^func_ok = [^1]' $$log \
	    || { echo "func_div-$*: func_ok is not 1 in $$log"; exit 1; }; done; echo "func_div-$*: func_ok = 1"

loop-swaps: setup
	for n in 0 1 2 3 4; do $(SIM) loop_swap$$n --corner tt --out build/swaps/$$n | tee build/swaps/swap$$n.txt; done

readme: setup
	$(PY) tools/readme_table.py build/signoff/pennant/spec/table.md README.md

pending:
	@grep -vE '^\s*(#|$$)' signoff/pending

# The logic: rtl/ through Verilator lint, Icarus and Yosys synthesis; the Icarus reset test; the
# cocotb bench around the model
.PHONY: rtl-lint reset logic

rtl-lint:
	@mkdir -p build/rtl-lint
	verilator --lint-only -Wall --top-module pennant_ctrl rtl/*.sv
	iverilog -g2012 -o build/rtl-lint/pennant_ctrl.vvp rtl/*.sv
	yosys -q -l build/rtl-lint/yosys.log -p "read_slang rtl/*.sv; synth -top pennant_ctrl; check -assert"

reset: setup
	$(SIM) reset --corner tt --out build/reset

logic: setup
	$(SIM) logic --corner tt --out build/logic/bench

# The logic bench's cases from the model bench's tables, one run a corner (tt, ss, ff)
MODEL_RUNS ?= build/model/k22_tt build/model/k22_ss build/model/k22_ff
.PHONY: model-cases
model-cases: setup
	@mkdir -p build/model
	for corner in tt ss ff; do \
	  run=$$(echo $(MODEL_RUNS) | tr ' ' '\n' | grep "_$$corner$$"); \
	  test -f $$run/spec/model/$$corner/tables.json || $(SIM) model --corner $$corner --out $$run || exit 1; \
	done
	build/venv/bin/python tests/cases/model_cases.py $(foreach run,$(MODEL_RUNS),$(run)/spec/model/$(lastword $(subst _, ,$(run)))/tables.json)
