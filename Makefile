# ------------------------------------------------------------------------------
# Makefile    Simulation, sign-off and tests of straw_fe
# ------------------------------------------------------------------------------

CONFIG     := signoff/straw_fe.toml
PYTHON     ?= python3
PYTHON_EXE ?= python3

.PHONY: sim test signoff pending measure-tests layout extract plots model clean

# pulse bench of the whole channel at the typical corner
sim:
	signoff sim $(CONFIG) pulse --corner tt

# what CI runs: sign-off of every configuration, the open list, own tests
test: signoff pending measure-tests

signoff: extract
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

measure-tests:
	$(PYTHON) -m pytest -q tests

# drawn tia1 core
layout:
	$(PYTHON_EXE) layout/tia1.py build/layout/tia1.gds

# Magic's extraction with its parallel fingers joined, which the channel
# benches simulate in place of the schematic tia1
extract: layout
	signoff extract signoff/tia1.toml tia1
	$(PYTHON) layout/merge.py build/extracted/tia1.spice build/extracted/tia1_merged.spice tia1

# the layout plot of the datasheet
plots: layout
	$(PYTHON_EXE) layout/plot.py build/layout/tia1.gds doc/plots/tia1_layout.png

# not built yet, listed in signoff/pending
model:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
