CONFIG := signoff/cuatro_biquad.toml
CORE_CONFIG := signoff/core.toml
CROSSINGS := signoff/crossings.toml
MISMATCH := records/mismatch.toml
RECORDS := records/records.toml
RUNS := build/records
JOBS ?= $(shell nproc)
VENV := build/venv
PYTHON := $(VENV)/bin/python

# the posts that signoff runs call python3, which must be the venv's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

# the layout scripts need the kit's PCells, which load in the kit's Python
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
KIT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech
CORE_GDS := build/gds/core.gds

.PHONY: all test unit signoff pending nodeset records mismatch clean layout lvs drc rules

all: $(VENV)/installed layout
	signoff sim $(CONFIG) ac burst --corner tt

test: unit rules lvs signoff pending

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

unit: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# every configuration simulates the extracted core, so the layout is drawn first
signoff: $(VENV)/installed layout
	signoff run $(CORE_CONFIG) -j $(JOBS)
	signoff run $(CONFIG) -j $(JOBS)
	signoff run $(CROSSINGS) -j $(JOBS)

# the model's records and the datasheet's plots take about an hour on three cores, so CI does not make them
records: $(VENV)/installed layout
	signoff sim $(RECORDS) model --corner tt,slow,fast -j $(JOBS) --out $(RUNS)/model
	signoff sim $(RECORDS) thd_levels --corner tt --at share=0.25,0.5,1,1.5,2,2.5 -j $(JOBS) --out $(RUNS)/thd_levels
	signoff sim $(RECORDS) noise --corner tt --out $(RUNS)/noise
	signoff sim $(RECORDS) wakeup --corner tt --out $(RUNS)/wakeup
	signoff sim $(RECORDS) thd --corner tt --out $(RUNS)/thd
	signoff sim $(RECORDS) ac --corner tt -j $(JOBS) --out $(RUNS)/ac
	signoff sim $(RECORDS) enable_edges --corner tt,slow,fast -j $(JOBS) --out $(RUNS)/edges
	$(PYTHON) model/records.py --model $(RUNS)/model/spec/model --thd $(RUNS)/thd_levels/spec/thd_levels \
		--noise $(RUNS)/noise/spec/noise/tt/post.log --revision $$(git rev-parse --short HEAD) --out doc/records.rst
	$(PYTHON) model/plots.py --model $(RUNS)/model/spec/model --wakeup $(RUNS)/wakeup/spec/wakeup/tt \
		--thd $(RUNS)/thd/spec/thd/tt --spread $(RUNS)/ac/spec/ac --out doc

# the pole and Q rows under mismatch at slow and fast, which CI does not run
mismatch: $(VENV)/installed layout
	signoff sim $(MISMATCH) ac --corner slow,fast -j $(JOBS) --out $(RUNS)/mismatch

# the nodeset files of the ac circuit, from its operating point at the slow corner
nodeset: $(VENV)/installed layout
	signoff sim $(RECORDS) operating_point --corner slow --out $(RUNS)/operating_point
	cp $(RUNS)/operating_point/spec/operating_point/slow/operating_point.inc benches/operating_point.inc
	cp $(RUNS)/operating_point/spec/operating_point/slow/operating_point_blocks.inc benches/operating_point_blocks.inc

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

layout: $(CORE_GDS)

$(CORE_GDS): layout/core.py cells/core.spice cells/cfta.spice
	$(KLAYOUT_PYTHON) layout/core.py

build/lvs/core.cdl: $(VENV)/installed layout/cdl.py cells/core.spice cells/cfta.spice
	@mkdir -p build/lvs
	$(PYTHON) layout/cdl.py cells/cfta.spice cells/core.spice > $@

# run_lvs.py exits 0 on a mismatch too, so the verdict is read from its log
lvs: $(CORE_GDS) build/lvs/core.cdl
	rm -rf build/lvs/run
	$(KLAYOUT_PYTHON) $(KIT_TECH)/lvs/run_lvs.py --layout=$(CORE_GDS) --netlist=build/lvs/core.cdl \
		--run_dir=build/lvs/run --topcell=core > build/lvs/run.log 2>&1 || (tail -20 build/lvs/run.log; exit 1)
	@grep -q "Congratulations! Netlists match." build/lvs/run.log || \
		(grep "ERROR" build/lvs/run.log | tail -20; echo "lvs: the layout does not match cells/core.spice"; exit 1)
	@echo "lvs: the layout matches cells/core.spice"

drc: $(CORE_GDS)
	rm -rf build/drc
	$(KLAYOUT_PYTHON) $(KIT_TECH)/drc/run_drc.py --path=$(CORE_GDS) --topcell=core --run_dir=build/drc \
		--mp=1 --density_thr=1 --no_density > build/drc.log 2>&1 || (grep "ERROR" build/drc.log; exit 1)
	@echo "drc: clean"

rules: $(CORE_GDS)
	$(KLAYOUT_PYTHON) layout/latchup.py $(CORE_GDS) core
	$(KLAYOUT_PYTHON) layout/wide_spacing.py $(CORE_GDS) core

doc/core_layout.png: $(CORE_GDS) layout/picture.py
	$(KLAYOUT_PYTHON) layout/picture.py $(CORE_GDS) $@

clean:
	rm -rf build
