# ------------------------------------------------------------------------------
# Makefile    Simulation, sign-off and tests of straw_fe
# ------------------------------------------------------------------------------

CONFIG     := signoff/straw_fe.toml
PYTHON     ?= python3
PYTHON_EXE ?= python3
PARAMS     ?= model/params/tt.params
MODEL_RUN  := build/model

.PHONY: sim test signoff pending measure-tests layout extract plots model params linearity poisson integration clean

# pulse bench of the whole channel at the typical corner, on the extracted tia1
sim: extract
	signoff sim $(CONFIG) pulse --corner tt

# what CI runs: the own tests first because they take seconds, then the
# model's testbench, sign-off of every configuration and the open list
test: measure-tests model signoff pending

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

# the datasheet's layout plot, curves and tables, from the last signoff runs
plots: layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || { \
	  echo "make plots needs matplotlib: $(PYTHON) -m pip install matplotlib" >&2; exit 1; }
	$(PYTHON_EXE) layout/plot.py build/layout/tia1.gds doc/plots/tia1_layout.png
	$(PYTHON) doc/plots.py
	$(PYTHON) doc/tables.py

# self-checking testbench of the real-number model, under both simulators
model:
	mkdir -p $(MODEL_RUN)
	iverilog -g2012 -s tb_straw_fe -o $(MODEL_RUN)/tb_straw_fe.vvp model/straw_fe_model.sv model/tb_straw_fe.sv
	vvp -n $(MODEL_RUN)/tb_straw_fe.vvp +params=tests/cases/model_ideal.params
	verilator --binary --timing --no-sched-zero-delay -j 1 --Mdir $(MODEL_RUN)/tb_obj -o tb_straw_fe \
	  --top-module tb_straw_fe model/straw_fe_model.sv model/tb_straw_fe.sv >$(MODEL_RUN)/verilator.log
	$(MODEL_RUN)/tb_obj/tb_straw_fe +params=tests/cases/model_ideal.params

# the model's parameters at the three corners, from the last signoff run
params:
	mkdir -p model/params
	for corner in tt ss_cold ff_hot; do \
	  cp build/signoff/straw_fe/spec/model/$$corner/params.txt model/params/$$corner.params || exit 1; \
	done

# long records, kept out of CI: the model's, and the transistors' at tt
linearity:
	$(PYTHON) model/records.py linearity --params $(PARAMS)
	signoff sim model/records.toml linearity --corner tt

poisson:
	$(PYTHON) model/records.py poisson --params $(PARAMS)

# the datasheet's integration benches at the three corners, and their tables
# with the last straw_fe signoff run
integration: extract
	signoff sim doc/integration.toml pins tot hitrate --corner tt,ss_cold,ff_hot --out build/integration
	$(PYTHON) doc/integration.py

clean:
	rm -rf build
