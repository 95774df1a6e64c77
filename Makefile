# ------------------------------------------------------------------------------
# Makefile    Simulation, sign-off and tests of straw_fe
# ------------------------------------------------------------------------------

CONFIG  := signoff/straw_fe.toml
PYTHON  ?= python3

.PHONY: sim test signoff pending measure-tests layout model clean

# pulse bench of the whole channel at the typical corner
sim:
	signoff sim $(CONFIG) pulse --corner tt

# what CI runs: sign-off of every configuration, the open list, own tests
test: signoff pending measure-tests

signoff:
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

# not built yet, listed in signoff/pending
layout model:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
