# thrquad: D-band I/Q upconverter on IHP SG13G2.
#   make demo    the whole circuit at the typical corner and 150 GHz: gain, image rejection, LO leakage
#   make demo-fresh  make demo in a clone of the committed HEAD under build/, with an empty HOME
#   make check   the tests, then `signoff run` on each configuration in signoff/ (what CI runs), with
#                demo-fresh beside them; it ends with the open list, signoff/pending
#   make tables  remake tables/ (gm, f_T, C_be, C_bc, V_be of one npn13G2 at each corner)
#   make gains   each block's share of the conversion gain (model, rfbuf_gain), five corners, 140 to 160 GHz
#   make iref    headroom (upconv, model) with IREF at 80 and 120 uA, slow_cold and fast_cold
#   make lolevel  the LO level at the quads against LO power, tt, slow_hot, fast_cold (doc/lo_level.png)
#   make leakterms  each mismatch term of the LO leakage alone, tt, 10 samples
#   make crossings  each block's shortest bench at the crossed corners (signoff/crossings)
#   make twotone  whole-circuit two-tone OIP3 at slow_hot, 150 GHz, against the model's
#   make probes  rewrite benches/upconv_probes.inc and upconv_mos.inc, the voltage probes of every
#                HBT and MOS transistor
#   make layout  draw the core (mixquad, lodrv) into build/gds; make layout-png redraws doc/*.png
#   make plots   the datasheet's plots in doc/ from a signoff report (REPORT=build/signoff/thrquad)
#   make runtimes  run-minutes by bench from a signoff output folder (REPORT=build/signoff/thrquad)
#   make regs    the register logic's Icarus bench and reset test, into build/regs
#   make regs-flow  the register logic through the kit's ORFS flow, into build/regs_flow
# Both demo and check first install the Python packages that the project imports (make deps).

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TOP_PORTS := "vcc gnd=0 bbi_p bbi_n bbq_p bbq_n lo rf iref"
REPORT ?= build/signoff/thrquad

.PHONY: deps demo demo-fresh check test probes probes-check tables gains iref lolevel leakterms crossings twotone layout layout-png plots runtimes regs regs-flow signoff clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

demo: deps layout
	signoff sim signoff/thrquad.toml upconv --corner tt --samples 0 --at flo=150e9 --at swap=0 \
	  | $(PYTHON) -m thrquad.demo

# the clone has no build/, so a demo that needs something unbuilt or uncommitted fails here
FRESH := build/demo-fresh
demo-fresh:
	rm -rf $(FRESH) $(FRESH)-home
	mkdir -p $(FRESH)-home
	git clone --quiet --no-checkout . $(FRESH)
	git -C $(FRESH) checkout --quiet --detach $$(git rev-parse HEAD)
	env HOME=$(CURDIR)/$(FRESH)-home $(MAKE) --no-print-directory -C $(FRESH) demo

test: deps
	$(PYTHON) -m pytest -q tests

PROBES := benches/upconv_probes.inc benches/upconv_mos.inc

probes:
	$(PYTHON) -m thrquad.probes $(PROBES) thrquad xdut $(TOP_PORTS)

probes-check:
	$(PYTHON) -m thrquad.probes --check $(PROBES) thrquad xdut $(TOP_PORTS)

tables:
	$(PYTHON) -m thrquad.tables

gains: deps layout
	$(PYTHON) -m thrquad.gains $(CORNERS)

iref: deps layout
	$(PYTHON) -m thrquad.irefsweep

lolevel: deps layout
	$(PYTHON) -m thrquad.lodrivecurve

leakterms: deps layout
	$(PYTHON) -m thrquad.leakterms

crossings: deps layout
	$(PYTHON) -m thrquad.crossings $(CORNERS)

twotone: deps layout
	$(PYTHON) -m thrquad.twotone $(LEVELS)

layout: deps
	$(PYTHON) layout/core.py build/gds

layout-png: layout
	$(PYTHON) layout/plot.py mixquad lodrv

plots: deps
	$(PYTHON) -m thrquad.plots $(REPORT)

runtimes:
	$(PYTHON) -m thrquad.runtimes $(REPORT)

regs:
	benches/regs.sh bench build/regs
	benches/regs.sh reset build/regs

regs-flow:
	flow/regs.sh

signoff:
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

# demo-fresh runs in the background beside the rest, and its failure fails check
check: deps
	@mkdir -p build
	@$(MAKE) --no-print-directory demo-fresh > build/demo-fresh.log 2>&1 & fresh=$$!; \
	$(MAKE) --no-print-directory probes-check test layout signoff; status=$$?; \
	if wait $$fresh; then \
	  echo "== make demo on a fresh clone (build/demo-fresh.log)"; tail -n 5 build/demo-fresh.log; \
	else \
	  echo "== make demo on a fresh clone FAILED (build/demo-fresh.log)"; tail -n 30 build/demo-fresh.log; \
	  status=1; \
	fi; \
	echo "== open list (signoff/pending)"; cat signoff/pending || status=1; \
	exit $$status

clean:
	rm -rf build
