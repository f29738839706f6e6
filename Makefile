# pudrx make targets. Every figure comes from ngspice through `signoff`, the project's
# sign-off tool; only its last line SIGNOFF PASS means signed off.
#   make typ LO=433MHz   conversion gain, S11 and supply current at tt (LO in MHz)
#   make trim CODE=n     TIA quiescent current at tt for code n at 1.62, 1.8 and 1.98 V
#   make corners         every row at every corner, and the fixed-seed mismatch runs
#   make test            the whole sign-off run, as CI runs it
#   make spec            copy the last run's table and values (signoff's) into spec/
#   make layout          the drawn core from layout/pudrx_core.tcl: build/layout/pudrx_core.gds
#   make lvs             DRC (KLayout, Magic) and LVS (netgen) of the core, through signoff
#   make pex             the core extracted, and its row (TIA loop margin) at every corner
#   make layout-png      the core's picture, doc/pudrx_core.png
#   make model-check datasheet   not built yet (they say so and fail)
SHELL := /bin/bash
CONFIG := signoff/pudrx.toml
SIM := signoff sim $(CONFIG)
LO ?= 433MHz
CODE ?=

.PHONY: typ trim corners test spec layout layout-block lvs pex pex-netlist layout-png s11-check model-check datasheet help
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

help:
	@sed -n '3,13p' Makefile | sed 's/^# \{0,1\}//'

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
test: pex-netlist
	signoff run signoff/core.toml
	signoff run signoff/crossings.toml
	signoff run $(CONFIG)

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
# signoff run signoff/blocks.toml --only drc,lvs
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

model-check datasheet:
	@echo "make $@: not built yet (see signoff/pending)" >&2; exit 1
