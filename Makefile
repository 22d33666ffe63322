# ditvecmag

CONFIG := signoff/ditvecmag.toml
TYPICAL := tt_27C_1v20
CORNERS := tt_27C_1v20 ss_m20C_1v08 ff_85C_1v32
RUNS := build/signoff/ditvecmag.sim

include rtl/Makefile.inc

.PHONY: all setup lock demo early crossings test signoff clean surface plots dynamic view view-fit power-plot nodesets octant-plot in3-tied

all: rtl

setup:
	python3 -c "import numpy, scipy, pytest" 2>/dev/null || python3 -m pip install --quiet numpy scipy pytest

# The project's copy of the locked limits, unchanged.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# Whole circuit at the typical corner, Iout against angle at 300 nA.
demo: setup rtl layout
	signoff sim $(CONFIG) function --corner $(TYPICAL)
	@grep '^angle' $(RUNS).function/spec/function/$(TYPICAL)/run.log

# Early voltages at the real bias, for the table in doc/early_voltages.rst.
early: layout
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) early --corner $$corner && \
	  grep '^early' $(RUNS).early/spec/early/$$corner/run.log || exit 1; \
	done

# Crossings of the specification's ranges, outside CI (doc/crossings.rst).
CROSSINGS := ss_m20C_1v32 ff_85C_1v08 ss_85C_1v08 ss_m20C_1v08_bcs ff_85C_1v32_wcs
crossings: rtl layout
	for corner in $(CROSSINGS); do \
	  for bench in magnitude headroom startup window settling; do \
	    signoff sim crossings/crossings.toml $$bench --corner $$corner --samples 0 2>&1 | grep -v '^Not a sign-off' || exit 1; \
	  done; \
	done

test: setup
	python3 -m pytest -q tests

signoff: rtl layout view
	signoff run $(CONFIG)

clean:
	rm -rf build spec

# The model's error surface over angle and amplitude at the three corners, for records
# too long for CI (doc/error_surface.txt), and the datasheet's plots in doc/.
PLOTS := build/plots
MATPLOTLIB := python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet matplotlib

surface: setup rtl layout
	for corner in $(CORNERS); do \
	  MODEL_SURFACE=1 signoff sim $(CONFIG) model --corner $$corner --out $(PLOTS)/model/$$corner || exit 1; \
	done
	python3 scripts/plot_datasheet.py surface $(PLOTS) doc/error_surface.txt

plots: surface
	$(MATPLOTLIB)
	signoff sim $(CONFIG) magnitude function settling -j 3 --out $(PLOTS)/main
	signoff sim $(CONFIG) mismatch --corner $(TYPICAL) --samples 20 --out $(PLOTS)/mismatch
	python3 scripts/plot_datasheet.py plots $(PLOTS) doc

# Power-up and PD waveforms from the last sign-off run (doc/power.png)
power-plot:
	$(MATPLOTLIB)
	python3 scripts/plot_datasheet.py power build/signoff/ditvecmag doc/power.png

# The two-input benches with IN3 tied to VDD instead of open, outside CI
# (doc/datasheet.rst, Three-input channel).
TWO_INPUT_BENCHES := magnitude settling startup powerdown mismatch supply_current \
	supply_rejection headroom function testmode window

in3-tied: rtl layout
	signoff sim $(CONFIG) $(TWO_INPUT_BENCHES) --at in3_tie=1 -j 8 --out build/in3-tied

# Three-input error over the octant from the last sign-off run (doc/octant_error.png)
octant-plot:
	$(MATPLOTLIB)
	python3 scripts/plot_datasheet.py octant build/signoff/ditvecmag doc/octant_error.png

# Peak dynamic error of turning inputs against turning rate, from rest on an axis and through
# an axis, at three amplitudes and the three corners, outside CI (doc/dynamic_error.png).
DYNAMIC_AT := --at amplitude=100n,300n,1u --at rpm=1k,3k,10k,30k,100k,300k --at through=0,1

dynamic: setup layout
	$(MATPLOTLIB)
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) dynamic --corner $$corner -j 2 $(DYNAMIC_AT) --out $(PLOTS)/dynamic/$$corner || exit 1; \
	done
	python3 scripts/plot_datasheet.py dynamic $(PLOTS) doc/dynamic_error.png

# Drawn translinear core and its picture (doc/tlcore_layout.png)
KLAYOUT_KIT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-png rules
layout: build/layout/tlcore.gds

# The kit's PCell library writes its preprocessed modules under a fixed name in TMPDIR and
# deletes them, so two builds at once (the sign-off's layout faults) each take a TMPDIR of
# their own.
build/layout/tlcore.gds: scripts/layout/tlcore.py cells/tlcore.sp
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT_KIT) klayout -zz -r scripts/layout/tlcore.py; \
	  status=$$?; rm -rf $$tmp; exit $$status

layout-png: layout
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT_KIT) klayout -zz -rd gds=build/layout/tlcore.gds -rd png=doc/tlcore_layout.png -r scripts/layout/snapshot.py; \
	  status=$$?; rm -rf $$tmp; exit $$status

# LU.b and the wide-line spacing, measured by our own script
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
rules: layout
	$(KLAYOUT_PYTHON) scripts/layout/rules.py build/layout/tlcore.gds

# Starting guesses of the window benches' operating points, from the nominal operating
# point at each corner and case; run again after a change in the cells.
nodesets:
	python3 scripts/window_nodesets.py --jobs 4

# Behavioural view of the top, and the fit of its constants at the typical corner
# (views/fit.txt, typed into views/ditvecmag.va by hand).
VIEW_FIT_RUNS := build/view-fit

view: build/views/ditvecmag.osdi

build/views/ditvecmag.osdi: views/ditvecmag.va
	@mkdir -p $(@D)
	openvaf $< -o $@

view-fit: setup view layout
	VIEW_FIT=1 signoff sim $(CONFIG) view --corner $(TYPICAL) --out $(VIEW_FIT_RUNS)
	cp $(VIEW_FIT_RUNS)/spec/view/$(TYPICAL)/fit.txt views/fit.txt
