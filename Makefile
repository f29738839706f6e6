# pudrx make targets. Every figure comes from ngspice through `signoff`, the project's
# sign-off tool; only its last line SIGNOFF PASS means signed off.
#   make typ LO=433MHz   conversion gain, S11 and supply current at tt (LO in MHz)
#   make trim CODE=n     TIA and VDDA currents at tt for code n at 1.62, 1.8 and 1.98 V
#   make corners         every row at every corner, and the fixed-seed mismatch runs
#   make test            the whole sign-off run, as CI runs it
#   make spec            copy the last run's table and values (signoff's) into spec/
#   make layout          the drawn core from layout/pudrx_core.tcl: build/layout/pudrx_core.gds
#   make lvs             DRC (KLayout, Magic) and LVS (netgen) of the core, through signoff
#   make pex             the core extracted, and its row (TIA loop margin) at every corner
#   make layout-png      the core's picture, doc/pudrx_core.png
#   make model-params    the model's parameters at each corner from quick transistor runs of
#                        the blocks (bench modelparams): model/params/CORNER.txt
#   make model-check     the model's own runs at each corner from model/params: 1 MHz IF
#                        response, blocker sweep and B1dB, filtering profile, noise figure
#   make b1db            B1dB of the transistors (outside CI) and of the model at each corner
#   make curves          the transistor runs behind the datasheet's curves (outside CI)
#   make datasheet       doc/datasheet.md and its plots from the last runs
#   make test-scripts    the measurement scripts' own tests (no simulation)
SHELL := /bin/bash
comma := ,
space := $(subst ,, )
CONFIG := signoff/pudrx.toml
SIM := signoff sim $(CONFIG)
LO ?= 433MHz
CODE ?=

.PHONY: typ trim corners test test-scripts spec layout layout-block lvs pex pex-netlist layout-png s11-check model-params model-check b1db curves datasheet help
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

help:
	@sed -n '3,18p' Makefile | sed 's/^# \{0,1\}//'

typ:
	@if ! [[ "$(LO)" =~ ^[0-9]+(\.[0-9]+)?MHz$$ ]]; then \
	  echo "make typ: LO must be a frequency in MHz such as LO=433MHz, not '$(LO)'" >&2; exit 2; fi
	@f=$$(python3 -c "x = float('$(LO)'[:-3]); assert 100 <= x <= 1000; print(repr(x * 1e6))" 2>/dev/null) || \
	  { echo "make typ: LO must lie between 100MHz and 1000MHz, not '$(LO)'" >&2; exit 2; }; \
	$(MAKE) --no-print-directory pex-netlist && \
	$(SIM) gain s11 power --corner tt --at f_lo=$$f -j 3

trim:
	@if ! [[ "$(CODE)" =~ ^[0-9]+$$ ]] || [ "$(CODE)" -gt 15 ]; then \
	  echo "make trim: CODE must be a code 0..15, such as CODE=7, not '$(CODE)'" >&2; exit 2; fi
	@$(MAKE) --no-print-directory pex-netlist
	@PUDRX_TRIM_CODE=$(CODE) $(SIM) trimcode --corner tt

corners: pex-netlist
	signoff run $(CONFIG) --only spec

# The whole sign-off, as CI runs it: the layout first (a clean clone has no GDS), then the
# drawn core alone, the crossed corners and the receiver. Each run's last line is its
# verdict; the target fails if any run fails.
test: test-scripts pex-netlist
	signoff run signoff/core.toml
	signoff run signoff/crossings.toml
	signoff run $(CONFIG)

test-scripts:
	python3 -m unittest discover -s tests -p 'test_*.py'

# spec/table.md and spec/values.csv are written by signoff run; this copies the last
# run's into the tracked folder (the README names the run and commit they come from).
spec:
	@test -f build/signoff/pudrx/spec/values.csv || { echo "make spec: no run yet (make test)" >&2; exit 1; }
	cp build/signoff/pudrx/spec/table.md build/signoff/pudrx/spec/values.csv spec/

# The short S11 run at tt (design review F4; the planted fault F4 turns its tone off):
# passes where S11 comes out defined, fails printing "S11 undefined" where it does not.
s11-check:
	@out=$$(signoff sim $(CONFIG) s11short --corner tt --out build/signoff/s11check 2>&1) || \
	  { echo "$$out" >&2; echo "make s11-check: the s11short run failed" >&2; exit 1; }; \
	line=$$(echo "$$out" | grep -E '^s11short tt:'); echo "$$line"; \
	if echo "$$line" | grep -qE 's11_defined=1(,|$$)' && echo "$$line" | grep -qE 's11_db=-?[0-9]'; then \
	  echo "make s11-check: S11 defined"; else echo "S11 undefined"; exit 1; fi

# One drawn block alone (design aid): build/layout/BLOCK.gds, for
# signoff run layout/blocks.toml --only drc,lvs
layout-block:
	@case "$(BLOCK)" in pudrx_mixer|pudrx_tia|pudrx_bias) ;; \
	  *) echo "make layout-block: BLOCK must be pudrx_mixer, pudrx_tia or pudrx_bias, not '$(BLOCK)'" >&2; exit 2 ;; esac
	@mkdir -p build/layout
	@rm -f build/layout/$(BLOCK).gds
	BLOCK=$(BLOCK) $(MAGIC) layout/block.tcl > build/layout/$(BLOCK).log 2>&1 < /dev/null
	@test -s build/layout/$(BLOCK).gds || { echo "make layout-block: no GDS; see build/layout/$(BLOCK).log" >&2; exit 1; }

layout:
	@mkdir -p build/layout
	@rm -f build/layout/pudrx_core.gds
	$(MAGIC) layout/pudrx_core.tcl > build/layout/pudrx_core.log 2>&1 < /dev/null
	@test -s build/layout/pudrx_core.gds || { echo "make layout: no GDS; see build/layout/pudrx_core.log" >&2; exit 1; }
	@echo "make layout: wrote build/layout/pudrx_core.gds"

lvs: layout
	signoff run signoff/core.toml --only drc,lvs

# Magic's extraction of the core (signoff extract) and, from it, the netlist that the
# receiver's and the crossings' configurations simulate: each transistor's parallel fingers
# merged into one device (scripts/pex_merge.py; their key 'extracted').
pex-netlist: layout
	signoff extract signoff/core.toml pudrx_core --out build/signoff/core.extract --to build/extracted
	python3 scripts/pex_merge.py build/extracted/pudrx_core.spice build/pex/pudrx_core.spice

pex: pex-netlist
	signoff run signoff/core.toml --only pex,spec

layout-png: layout
	klayout -zz -r scripts/layout_png.py -rd gds=build/layout/pudrx_core.gds -rd png=doc/pudrx_core.png

# The model's parameters at the four corners (scripts/model.py --params-only through
# signoff, on the extracted core), copied into model/params/ (generated files, committed).
CORNERS := tt ss_cold ss_hot ff_hot
model-params: pex-netlist
	signoff sim $(CONFIG) modelparams --corner $(subst $(space),$(comma),$(CORNERS)) -j 3 --out build/signoff/modelparams
	@mkdir -p model/params
	@for c in $(CORNERS); do \
	  f=build/signoff/modelparams/spec/modelparams/$$c/model_params.txt; \
	  test -s $$f || { echo "make model-params: $$f missing" >&2; exit 1; }; \
	  cp $$f model/params/$$c.txt; done
	@echo "make model-params: wrote model/params/{$(subst $(space),$(comma),$(CORNERS))}.txt"

# The model's own runs at each corner (Verilator; scripts/model_run.py), printed with the
# blocker sweep and the filtering profile as tables, and kept in build/model/CORNER/:
# figures.txt, blocker_sweep.csv, profile.csv.
model-check:
	@for c in $(CORNERS); do \
	  test -s model/params/$$c.txt || { echo "make model-check: model/params/$$c.txt missing (make model-params)" >&2; exit 1; }; \
	  echo "== model at $$c (model/params/$$c.txt)"; \
	  $(REC) python3 scripts/model_run.py --params model/params/$$c.txt --out build/model/$$c --print-curves || exit 1; \
	done

# B1dB at the four corners: the transistors' gain drop (bench b1db, one deck a corner: the
# two runs without the blocker, then two a level, 3 levels around each corner's 1 dB
# point), three corners at a time, beside the model's sweep from model/params/.
# Outside CI: 32 transients of 0.48 us of the receiver with the LO running.
B1DB_LEVELS := tt:-3:2:3 ss_cold:-2:2:3 ss_hot:-3:2:3 ff_hot:-5:1:3
b1db: pex-netlist
	python3 scripts/b1db.py --self-check
	@for c in $(CORNERS); do test -s model/params/$$c.txt || \
	  { echo "make b1db: model/params/$$c.txt missing (make model-params)" >&2; exit 1; }; done
	echo $(B1DB_LEVELS) | tr ' ' '\n' | xargs -P 3 -I{} sh -c 'set -- $$(echo {} | tr : " "); \
	  $(REC) $(SIM) b1db --corner $$1 --at b1_lo=$$2 --at b1_step=$$3 --at b1_n=$$4 --out build/signoff/b1dbsweep_$$1'
	python3 scripts/b1db.py

# The transistor runs behind the datasheet's curves, at tt on the extracted core, outside
# CI; each through `scripts/datasheet.py record`, which writes its command and commit into
# the run's folder. The blocker curve comes from make b1db's runs.
REC := python3 scripts/datasheet.py record --
curves: pex-netlist
	$(REC) $(SIM) gain s11 --corner tt --at f_lo=400e6,417e6,433e6,450e6,470e6 -j 3 --out build/signoff/ds_lo
	$(REC) $(SIM) noise --corner tt --at f_if=1e4,2e4,5e4,1e5,2e5,5e5,1e6,2e6,5e6,1e7,2e7 -j 3 --out build/signoff/ds_nf
	$(REC) $(SIM) wakewave --corner tt --out build/signoff/ds_wake
	seq 0 15 | xargs -P 3 -I{} env PUDRX_TRIM_CODE={} $(REC) $(SIM) trimcode --corner tt --out build/signoff/ds_trim_{}

# doc/datasheet.md and doc/datasheet/*.png from the last runs: spec/ (the last sign-off
# run), the curve runs (make curves, make b1db) and the model's runs (make model-check).
datasheet:
	python3 scripts/datasheet.py
