# spacp build, tests and sign-off

PYTHON ?= python3
export TMPDIR := /tmp
export MPLCONFIGDIR ?= /tmp/spacp-matplotlib
export PDK ?= ihp-sg13g2

TABLES := $(foreach kind,nmos pmos,$(foreach corner,tt ss_cold ss_hot ff_cold ff_hot,tools/tables/gmid_$(kind)_$(corner).csv)) \
	$(foreach corner,tt ss_cold ss_hot ff_cold ff_hot,tools/tables/delay_inv_$(corner).csv)

.PHONY: all setup tables seq layout extracted layout-plot demo unit signoff test crossed slope-drawn noise clean

all: tables seq layout extracted

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

# device tables
tables: build/tables/.done

build/tables/.done: tools/device_tables.py
	$(PYTHON) tools/device_tables.py --out build/tables
	touch $@

# sequencer netlist from RTL
seq: build/seq/spacp_seq.spice

build/seq/spacp_seq.json: rtl/spacp_seq.sv flow/synth.tcl
	mkdir -p build/seq
	SEQ_JSON=$@ yosys -q -c flow/synth.tcl -l build/seq/synth.log

build/seq/spacp_seq.spice: build/seq/spacp_seq.json flow/seq_spice.py
	$(PYTHON) flow/seq_spice.py $< $@

# drawn pump core from its gdstk script, with the kit's PCells cached in build/layout/pcells
layout: build/layout/spacp_cp.gds

build/layout/spacp_cp.gds: layout/spacp_cp.py layout/pcell.py cells/spacp_cp.spice cells/spacp_pump.spice cells/spacp_buf.spice | build/.setup
	$(PYTHON) layout/spacp_cp.py --out $@

# the core's extraction with parallel fingers merged, which the macro's benches simulate
extracted: build/extracted/spacp_cp_merged.spice

build/extracted/spacp_cp.spice: build/layout/spacp_cp.gds signoff/spacp_cp.toml
	signoff extract signoff/spacp_cp.toml spacp_cp

build/extracted/spacp_cp_merged.spice: build/extracted/spacp_cp.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@

layout-plot: doc/spacp_cp_layout.png

# LAYOUT_RUN names the run whose GDS is drawn, printed as the plot's title
LAYOUT_GDS ?= build/layout/spacp_cp.gds
LAYOUT_RUN ?= make layout-plot in this tree
doc/spacp_cp_layout.png: $(LAYOUT_GDS) layout/plot.py tools/titled_png.py
	mkdir -p build/layout
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=build/layout/spacp_cp_untitled.png
	$(PYTHON) tools/titled_png.py build/layout/spacp_cp_untitled.png $@ --title "spacp_cp as drawn, $(LAYOUT_RUN)"

# the main job: the whole macro wakes and locks at tt
demo: setup seq extracted
	signoff sim signoff/spacp.toml lock --corner tt
	mkdir -p build/demo
	$(PYTHON) tools/plot_lock.py build/signoff/spacp.sim.lock/spec/lock/tt build/demo/lock_tt.png \
		--title "spacp wake-up and lock at tt, extracted core, make demo at $$(git rev-parse --short HEAD)"
	@echo "demo: plot written to build/demo/lock_tt.png"

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup all
	signoff run signoff/spacp_cp.toml
	signoff run signoff/spacp.toml

test: setup all unit signoff

# each block's shortest bench at the crossings of the supply, temperature and passive ranges, outside CI
CROSSED := ss_cold_hv,ff_hot_lv,ss_hot_vddd_hi,ss_cold_vddd_hi,ff_hot_vddd_lo,ff_cold_vddd_lo,ff_cold_wcs,ss_hot_bcs

crossed: setup all
	signoff sim benches/crossed.toml slope bufpm --corner $(CROSSED) --at vctrl=0.4,0.7 -j 4 --out build/crossed/pump & \
	signoff sim benches/crossed.toml range mismatch pdown wake --corner $(CROSSED) -j 4 --out build/crossed/macro; \
	status=$$?; wait $$! && exit $$status

# the drawn core's slope at every corner and vctrl, outside CI (CI holds it at tt and 0.55 V only)
JOBS ?= 4

slope-drawn: setup all
	signoff sim signoff/spacp.toml slope_drawn --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vctrl=0.4,0.55,0.7 \
		-j $(JOBS) --out build/slope_drawn

# the pump's output noise at every corner, for the datasheet's estimate, outside CI
noise: setup all
	signoff sim benches/datasheet.toml noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j $(JOBS) --out build/noise

clean:
	rm -rf build
