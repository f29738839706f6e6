# pudrx make targets. Every figure comes from ngspice through `signoff`, the project's
# sign-off tool; only its last line SIGNOFF PASS means signed off.
#   make typ LO=433MHz   conversion gain, S11 and supply current at tt (LO in MHz)
#   make trim CODE=n     TIA quiescent current at tt for code n at 1.62, 1.8 and 1.98 V
#   make corners         every row at every corner, and the fixed-seed mismatch runs
#   make test            the whole sign-off run, as CI runs it
#   make spec            copy the last run's table and values (signoff's) into spec/
#   make layout lvs pex model-check datasheet   not built yet (they say so and fail)
SHELL := /bin/bash
CONFIG := signoff/pudrx.toml
SIM := signoff sim $(CONFIG)
LO ?= 433MHz
CODE ?=

.PHONY: typ trim corners test spec layout lvs pex model-check datasheet help

help:
	@sed -n '3,9p' Makefile | sed 's/^# \{0,1\}//'

typ:
	@if ! [[ "$(LO)" =~ ^[0-9]+(\.[0-9]+)?MHz$$ ]]; then \
	  echo "make typ: LO must be a frequency in MHz such as LO=433MHz, not '$(LO)'" >&2; exit 2; fi
	@f=$$(python3 -c "x = float('$(LO)'[:-3]); assert 100 <= x <= 1000; print(repr(x * 1e6))" 2>/dev/null) || \
	  { echo "make typ: LO must lie between 100MHz and 1000MHz, not '$(LO)'" >&2; exit 2; }; \
	$(SIM) gain s11 power --corner tt --at f_lo=$$f -j 3

trim:
	@if ! [[ "$(CODE)" =~ ^[0-9]+$$ ]] || [ "$(CODE)" -gt 15 ]; then \
	  echo "make trim: CODE must be a code 0..15, such as CODE=7, not '$(CODE)'" >&2; exit 2; fi
	@PUDRX_TRIM_CODE=$(CODE) $(SIM) trimcode --corner tt

corners:
	signoff run $(CONFIG) --only spec

test:
	signoff run $(CONFIG)

# spec/table.md and spec/values.csv are written by signoff run; this copies the last
# run's into the tracked folder (the README names the run and commit they come from).
spec:
	@test -f build/signoff/pudrx/spec/values.csv || { echo "make spec: no run yet (make test)" >&2; exit 1; }
	cp build/signoff/pudrx/spec/table.md build/signoff/pudrx/spec/values.csv spec/

layout lvs pex model-check datasheet:
	@echo "make $@: not built yet (see signoff/pending)" >&2; exit 1
