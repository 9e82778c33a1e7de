# hansamp

PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
CONFIG := signoff/hansamp.toml
RTL := rtl/hansamp_ctrl.sv rtl/hansamp_ctrl_cosim.sv
VVP := build/rtl/hansamp_ctrl.vvp
CROSSED := corners/crossed.toml
CROSSED_JOBS ?= 2
CROSSED_OUT ?= build/corners
CROSSINGS ?=

.PHONY: all rtl venv typical devices unit test signoff corners crossed model flow datasheet clean

all: rtl

# controller for the d_cosim decks
rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s hansamp_ctrl_cosim $(RTL)

# measurement scripts' packages
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet -r requirements.txt
	touch $@

# whole channel at tt, with a plot of the record
typical: rtl venv gds
	@echo "== make typical: one 0.3 mA pulse through the whole channel at tt in ngspice, with the controller co-simulated (about 10 min on one core)"
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim $(CONFIG) channel --corner tt --out build/typical
	$(VPY) scripts/plot_record.py build/typical/spec/channel/tt/record.txt 1.2 doc/record_typical.png

# threshold and switch figures behind the level table
devices:
	@echo "== make devices: threshold, switch and follower figures at ss_cold, tt and ff_hot (about 2 min)"
	signoff sim $(CONFIG) devices --corner ss_cold --out build/devices/ss_cold
	signoff sim $(CONFIG) devices --corner tt --out build/devices/tt
	signoff sim $(CONFIG) devices --corner ff_hot --out build/devices/ff_hot

# measurement script tests
unit: venv
	$(VPY) -m pytest -q tests

# every configuration in signoff/, then the open items
# The drawn blocks' configurations are short and mostly single-threaded, so they run beside the
# channel's, whose last minutes (the planted faults) keep only half the cores busy.
signoff: rtl venv gds
	@echo "== signoff run on every configuration in signoff/: every row at its corners, 20 mismatch samples where the limits ask (about 45 min on 8 cores)"
	@mkdir -p build/signoff; status=0; pids=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|$(CONFIG)) continue ;; esac; \
	  echo "== signoff run $$config in the background, log in build/signoff/$$(basename $$config .toml).log"; \
	  PATH=$(abspath $(VENV))/bin:$$PATH signoff run $$config > build/signoff/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!:$$config"; \
	done; \
	echo "== signoff run $(CONFIG)"; \
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run $(CONFIG) || status=1; \
	for entry in $$pids; do \
	  pid=$${entry%%:*}; config=$${entry#*:}; \
	  wait $$pid || status=1; \
	  echo "== signoff run $$config"; cat build/signoff/$$(basename $$config .toml).log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: unit signoff

# model fitted at every corner from block runs, against short transistor runs of the same pulse at
# four arrivals, then one record of the SNDR's tone in both at tt and ss_cold
model: venv gds
	@echo "== make model: the model bench at tt, ss_cold, ss_hot and ff_hot, 4 at a time (about 15 min)"
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim $(CONFIG) model -j 4 --out build/model
	$(VPY) scripts/model_table.py build/model/spec
	@echo "== make model: one tone record in the model and the transistors at tt and ss_cold, 2 at a time (about 10 min)"
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim $(CONFIG) tone_record -j 2 --corner tt,ss_cold --out build/tone

# datasheet table and plots from the finished sign-off runs
datasheet: venv
	@echo "== make datasheet: doc/datasheet_figures.rst and the datasheet plots from build/signoff/hansamp and build/signoff/hansamp_array (needs a finished make signoff; a few seconds)"
	$(VPY) scripts/datasheet.py --runs build/signoff/hansamp build/signoff/hansamp_array

# controller through the stock OpenROAD flow, judged at the slow and fast corners
flow: venv
	@echo "== make flow: hansamp_ctrl through the stock OpenROAD flow on ihp-sg13g2, then STA at the slow and fast corners with 5% derate (about 5 min on 2 cores)"
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim $(CONFIG) flow --out build/flow/sim

# locked corners of every configuration, then the crossed corners
corners: rtl venv
	@echo "== make corners: signoff run on every configuration in signoff/ (about 25 min on 8 cores),"
	@echo "== then 11 crossed corners of the block benches (about 80 min at 2 ngspice runs at a time)"
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory crossed || status=1; \
	exit $$status

# crossed corners only, outside CI; the configuration is regenerated from signoff/hansamp.toml
crossed: venv gds
	@echo "== crossed corners of the block benches from $(CROSSED), $(CROSSED_JOBS) runs at a time"
	$(PYTHON) scripts/crossed_config.py --out $(CROSSED)
	signoff validate $(CROSSED)
	@status=0; \
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) scripts/run_crossed.py --config $(CROSSED) --out $(CROSSED_OUT) --jobs $(CROSSED_JOBS) --only "$(CROSSINGS)" || status=1; \
	$(PYTHON) scripts/corners_table.py --config $(CROSSED) --runs $(CROSSED_OUT) || status=1; \
	exit $$status

# drawn array; the kit's PCells need KLAYOUT_PATH and a Python with the klayout module
KLAYOUT_PYTHON = $(or $(PYTHON_EXE),$(error PYTHON_EXE must name a Python with the klayout module))
# The kit's PCell library writes its preprocessed modules to the temporary folder and deletes
# them again, so two builds side by side (planted faults) each get their own folder.
KLAYOUT_ENV = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout TMPDIR=$(abspath build/tmp)

.PHONY: gds layout

gds:
	@echo "== drawing build/gds/hansamp_array.gds with layout/hansamp_array.py (a few seconds)"
	mkdir -p build/tmp
	$(KLAYOUT_ENV) $(KLAYOUT_PYTHON) layout/hansamp_array.py

# DRC, LVS, extraction and the droop row of the drawn array, then its picture
layout: gds venv
	@echo "== signoff run signoff/hansamp_array.toml: DRC, LVS, extraction and the droop bench at ff_hot (about 3 min)"
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run signoff/hansamp_array.toml
	mkdir -p build/tmp
	$(KLAYOUT_ENV) $(KLAYOUT_PYTHON) scripts/plot_layout.py build/gds/hansamp_array.gds doc/hansamp_array.png

clean:
	rm -rf build
