PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CORES ?= 4
CONFIG := signoff/tsense.toml

.PHONY: all cells test fit sweep signoff qd-sweep crossings trim-seeds model model-samples budget sizes clean

all: cells test

cells: cells/core.spice cells/trim.spice

cells/core.spice: cells/core_gen.py cells/core_template.spice
	$(PYTHON) cells/core_gen.py

cells/trim.spice: cells/trim_gen.py cells/rptat.spice
	$(PYTHON) cells/trim_gen.py

test:
	$(PYTHON) -m pytest -q tests

# Refit the conversion on the typical sweep of the extracted core; commit tsense/coefficients.spice afterwards.
fit: layout-check
	$(PYTHON) -m tsense.fit

# Typical reading sweep before and after the one-point trim.
sweep: cells layout
	signoff sim $(CONFIG) trim --corner tt --samples 0

signoff: cells layout model
	signoff run $(CONFIG)

qd-sweep:
	$(PYTHON) benches/qd_sweep.py

# Once, outside CI: the shortest bench of each block at the crossings of process, passives, supply and temperature.
# Writes the table of doc/crossings.rst; commit it with the run's note.
crossings: cells layout
	$(PYTHON) -m tsense.crossings $(CORES)

# Once, outside CI: the trim bench at the two crossings of the passives against the HBT on the extracted core, at
# nominal matching and over 100 mismatch samples of another draw than the sign-off's, with the margin before trim.
# Writes the tables of doc/trim_seeds.rst.
trim-seeds: cells layout
	$(PYTHON) -m tsense.seeds $(CORES)

# Once, outside CI: the model bench at the three corners and the two crossings for its cards, then the model over
# 1000 mismatch samples a corner, each device drawn from the kit's mismatch, with the margin before trim. Writes the
# tables of doc/model_samples.rst.
model-samples: cells layout model
	$(PYTHON) -m tsense.montecarlo $(CORES)

# Once, outside CI, after model-samples: the error before and after trim split into its shares at each corner,
# from the model with one source at a time. Writes the table of doc/error_budget.rst.
budget: model
	$(PYTHON) -m tsense.budget

# Once, outside CI, after model-samples: the sizing options of the HBT pair, the mirror, Rpt and the OTA on the model
# at the two crossings, 1000 samples each from the corner's seed. Writes the sizing tables of doc/error_budget.rst.
sizes: model
	$(PYTHON) -m tsense.sizing $(CORES)

# The Verilog-A model, compiled from source
model: build/model/tsense.osdi

build/model/tsense.osdi: model/tsense.va
	mkdir -p build/model
	openvaf model/tsense.va -o $@

clean:
	rm -rf build

# LAYOUT
.PHONY: layout layout-png layout-check

layout: build/gds/core.gds

build/gds/core.gds: layout/core.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

# The script draws the core again and renders the GDS that it has just written.
layout-png: build/gds/core.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd png=doc/core_layout.png -r layout/core.py

# Our own rules, centroids and npn13g2 counts, on the drawn core and the netlist that sign-off extracts from it
layout-check: build/gds/core.gds cells/core.spice
	signoff extract signoff/core.toml core
	$(PYTHON) -m layout.check build/gds/core.gds --cell core --schematic cells/core.spice --extracted build/extracted/core.spice

# PLOTS
.PHONY: plots

# Once, outside CI: the datasheet plots in doc/plots/ and the table of doc/plots.rst. Their runs stay in build/plots/.
# The core's picture is rendered as layout-png renders doc/core_layout.png.
plots: cells layout
	mkdir -p build/plots
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd png=build/plots/core_layout.png -r layout/core.py
	$(PYTHON) -m tsense.plots $(CORES)

# CHARACTERISATION
# Once, outside CI, on the extracted core; each writes the table of its note in doc/ and prints its run time.
.PHONY: qd-sensitivity qd-study vbe-range buffer-loads noise pin-current

# Qd's IBENP, IBEIP and IBEN at x0.5 and x2 through the trim bench; QD_PARAMETERS=ibenp runs one parameter alone.
# qd-study adds the doubled-IBENP study at tt (held loop, operating point, ptat_startup). A case whose folder holds
# the figures of a run with the same inputs is not run again.
qd-sensitivity: cells layout-check
	$(PYTHON) -m tsense.qd_sensitivity $(CORES) $(QD_PARAMETERS)

qd-study: cells layout-check
	$(PYTHON) -m tsense.qd_sensitivity $(CORES) study

vbe-range: cells layout
	$(PYTHON) -m tsense.vbe_range $(CORES)

buffer-loads: cells layout
	$(PYTHON) -m tsense.buffer_loads $(CORES)

noise: cells layout
	$(PYTHON) -m tsense.noise $(CORES)

# Current into a trim pin held high, printed for the datasheet
pin-current: cells layout
	signoff sim benches/characterise.toml pin_current --corner tt,slow_cold,fast_hot -j 3 --out build/signoff/pin-current
