# wisetile-clockgen
PYTHON ?= python3
VENV := build/venv
# the layout scripts need the klayout module of the EDA Python for the kit's PCells
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
LAYOUT_VENV := build/layout-venv
CORNER ?= tt

.PHONY: loop line ctrl model logic test tables check-tables results signoff corners model-runs dll-presets crossings line-range layout layout-plot extract clean

loop:
	signoff sim signoff/clockgen.toml loop --corner $(CORNER)

line ctrl model:
	signoff sim signoff/clockgen.toml $@ --corner $(CORNER)

logic: $(VENV)/ready
	$(VENV)/bin/python benches/logic.py --folder build/logic

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

test: $(VENV)/ready
	$(VENV)/bin/python -m pytest -q tests

tables: $(VENV)/ready
	$(VENV)/bin/python tools/device_tables.py --folder build/tables

check-tables: $(VENV)/ready
	$(VENV)/bin/python tools/device_tables.py --folder build/tables --out build/tables/out
	diff -r --exclude='*.sp' doc/tables build/tables/out

$(LAYOUT_VENV)/ready: requirements-layout.txt
	$(LAYOUT_PYTHON) -m venv --system-site-packages $(LAYOUT_VENV)
	$(LAYOUT_VENV)/bin/pip install --quiet -r requirements-layout.txt
	touch $@

# The drawn line is built, never committed.
layout: $(LAYOUT_VENV)/ready
	$(LAYOUT_VENV)/bin/python layout/cml_line.py --out build/layout/cml_line.gds

# The extracted line, the netlist that the drawn line's own bench simulates.
extract: layout
	signoff extract signoff/cml_line.toml cml_line

layout-plot: layout
	$(LAYOUT_VENV)/bin/pip install --quiet -r requirements-plots.txt
	$(LAYOUT_VENV)/bin/python tools/layout_plot.py build/layout/cml_line.gds --png doc/plots/cml_line_layout.png

RUN ?= signoff run, commit $(shell git rev-parse --short HEAD)
results:
	$(PYTHON) tools/results_table.py build/signoff/clockgen/spec --run "$(RUN)" \
	  --faults build/signoff/clockgen/faults --ci-cpu build/ci_cpu.txt

signoff:
	signoff run signoff/clockgen.toml

# Each bench alone at every corner, outside sign-off; results land in build/corners/.
corners:
	mkdir -p build/corners
	for corner in tt ss_hot ff_cold; do \
	  for bench in line ctrl loop; do \
	    $(PYTHON) benches/$$bench.py --corner $$corner > build/corners/$$bench.$$corner.txt 2>&1 || echo "$$bench $$corner failed"; \
	  done; \
	done

# Cold start, calibration and a long run on the model fitted at CORNER, and the lock-transient plot
# beside the transistors; both benches run first, outside sign-off.
model-runs: $(VENV)/ready
	$(VENV)/bin/pip install --quiet -r requirements-plots.txt
	$(VENV)/bin/python benches/model_fit.py --corner $(CORNER) --folder build/model_runs/model
	$(VENV)/bin/python benches/loop.py --corner $(CORNER) --folder build/model_runs/loop
	$(VENV)/bin/python tools/model_runs.py --params build/model_runs/model/model_params.json \
	  --loop build/model_runs/loop --png doc/plots/lock_transient.png | tee build/model_runs/model_runs.txt

# The closed DLL from set presets of 0.80 and 1.20 ns at every corner, two runs at a time, outside
# sign-off; results land in build/dll/presets/. A bench source pulls the bias's vpre node to set the
# preset, and the IP's own preset is left as it is.
dll-presets:
	mkdir -p build/dll/presets
	for corner in tt ss_hot ff_cold; do for delay in 0.80 1.20; do echo $$corner $$delay; done; done | \
	  xargs -P 2 -n 2 sh -c '$(PYTHON) benches/dll.py --corner $$0 --preset-delay $$1 --settle 60 \
	    --folder build/dll/presets/$$0_$$1 > build/dll/presets/$$0_$$1.txt 2>&1 || echo "dll $$0 $$1 failed"'
	grep -H "^[a-z_]* = \|^dll:\|cpu" build/dll/presets/*.txt

# Each block's shortest design deck at the corner crossings and the line bench at twelve crossings of
# rail and temperature, two runs at a time, outside CI. Run folders land in build/crossings/, and every
# result, failures too, in doc/crossings.rst. line-range runs the line bench's part alone, six at a
# time, into build/crossings/line.rst, for design work.
crossings:
	$(PYTHON) tools/crossings.py --folder build/crossings --out doc/crossings.rst

line-range:
	$(PYTHON) tools/crossings.py --line-only --workers 6 --folder build/crossings --out build/crossings/line.rst

clean:
	rm -rf build spec
