# ============================================================================
# Makefile  Make targets of kunzite-bias
# ============================================================================
CONFIG  := signoff/kunzite_bias.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  ?= python3
BENCH   ?= main
CORNER  ?= tt
PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= python3
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: main sim loop trim test pytest signoff pending size trim-size crossings sweeps sweep-temp sweep-ripple plots layout layout-png model model-params clean

# The main bench at typical: prints the twelve output currents (isnk0_ua .. isrc3_ua) and the main figures.
main: layout
	signoff sim $(CONFIG) main --corner tt

# One bench at one corner while designing: make sim BENCH=comply CORNER=ss_hot
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The reference loop's gain at the five corners; no row reads it, so signoff run leaves it out.
loop:
	signoff sim $(CONFIG) loop -j 2 --corner $(CORNERS)

# The trim search and code table at the five corners; no row reads it either. TRIM_FLAGS=--schematic
# runs every block as its schematic. Plot: python3 -m kbias.plots trim build/signoff/kunzite_bias.sim.trim/spec
TRIM_FLAGS ?=
trim: $(if $(TRIM_FLAGS),,layout)
	signoff sim $(CONFIG) trim -j 2 --corner $(CORNERS) $(TRIM_FLAGS)

# The test command: the unit tests, the loop and trim benches, then `signoff run`, whole, on every configuration side by side (each
# log printed when all are done), then the pending list; the target fails if any run fails.
test: pytest layout loop trim
	@mkdir -p build/ci; rc=0; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); signoff run $$c > build/ci/$$n.log 2>&1 & echo "$$! $$c" >> build/ci/pids.$$$$; done; \
	while read pid c; do wait $$pid || rc=1; echo "== signoff run $$c"; cat build/ci/$$(basename $$c .toml).log; done < build/ci/pids.$$$$; \
	rm -f build/ci/pids.$$$$; $(MAKE) --no-print-directory pending; exit $$rc

pytest:
	$(PYTHON) -m pytest -q tests

# kb_core's layout from its script (build/layout/kb_core.mag and .gds); a script error leaves no .mag.
layout: build/layout/kb_core.mag

build/layout/kb_core.mag: layout/kb_core.tcl
	rm -f $@
	$(MAGIC) layout/kb_core.tcl </dev/null
	test -s $@

# docs/kb_core_layout.png from the GDS (generated, committed with layout/png.py)
layout-png: layout
	$(PYTHON_EXE) layout/png.py

signoff: layout
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; exit $$rc

pending:
	@echo "== signoff/pending (open items: unmet rows with their best figure, parts not built yet)"
	@cat signoff/pending

CORNERS := tt,ss_cold,ff_hot,ss_hot,ff_cold

# The Verilog-A model compiled for ngspice (build/model/kunzite_bias.osdi)
model: build/model/kunzite_bias.osdi

build/model/kunzite_bias.osdi: model/kunzite_bias.va
	@mkdir -p build/model
	openvaf model/kunzite_bias.va -o $@

# model/params/CORNER.spice: the model bench at the five corners (kb_core extracted), its fits written out
model-params: layout
	signoff sim $(CONFIG) model -j 3 --corner $(CORNERS)
	$(PYTHON) -m kbias.fit params build/signoff/kunzite_bias.sim.model/spec model/params \
	  "signoff sim $(CONFIG) model (kb_core extracted) at commit $$(git rev-parse --short HEAD) on $$(date -u +%F)"

# The banks' sizing step: simulates the unit devices at the five corners, writes docs/sizing.md.
size:
	$(PYTHON) -m kbias.size --out docs/sizing.md

# The trim's range, step and switch against the budgets, on the schematic; writes docs/trim-sizing.md.
trim-size:
	$(PYTHON) -m kbias.trimsize --out docs/trim-sizing.md

# The crossings that the locked corners leave out, run outside CI; results recorded in docs/crossings.md.
crossings: layout
	signoff run crossings/crossings.toml

# The long sweeps, outside CI. Each part leaves its command, log and exit status in build/sweeps and
# never stops the target, so that a failed run is still plotted and recorded in docs/sweeps.md; the
# target fails afterwards if any part did.
SWEEPS      := sweeps/sweeps.toml
SWEEP_PARTS := temp ripple

sweeps: layout
	@mkdir -p build/sweeps; rm -f build/sweeps/*.rc
	@$(MAKE) --no-print-directory $(addprefix sweep-,$(SWEEP_PARTS))
	@rc=0; $(PYTHON) -m kbias.plots temperature build/signoff/sweeps.sim.temp/spec || rc=1; \
	$(PYTHON) -m kbias.plots ripple build/signoff/kunzite_bias.sim.model/spec || rc=1; \
	$(PYTHON) -m kbias.sweeps build/sweeps || rc=1; \
	for p in $(SWEEP_PARTS); do test "$$(cat build/sweeps/$$p.rc 2>/dev/null)" = 0 || { echo "sweeps: part $$p failed"; rc=1; }; done; \
	exit $$rc

# Output current against temperature at tt, ss and ff
sweep-temp:
	@cmd="signoff sim $(SWEEPS) temp --corner tt,ss,ff"; echo "$$cmd" > build/sweeps/temp.cmd; echo "== $$cmd"; \
	$$cmd > build/sweeps/temp.log 2>&1; echo $$? > build/sweeps/temp.rc; cat build/sweeps/temp.log

# Supply ripple transfer, 1 kHz to 100 MHz, on the model fitted at each locked corner by the model bench
sweep-ripple:
	@cmd="signoff sim $(CONFIG) model -j 3 --corner $(CORNERS)"; echo "$$cmd" > build/sweeps/ripple.cmd; echo "== $$cmd"; \
	{ $$cmd && $(PYTHON) -m kbias.ripplesweep build/signoff/kunzite_bias.sim.model/spec; } > build/sweeps/ripple.log 2>&1; \
	echo $$? > build/sweeps/ripple.rc; cat build/sweeps/ripple.log

# The datasheet's curves at the five corners: docs/plots/current_vs_output_voltage.png from the swing
# bench (sweeps/sweeps.toml) and docs/plots/current_vs_supply.png from the line bench. PLOT_VIEW=
# (empty) runs them with kb_core extracted, after the layout.
PLOT_VIEW ?= --schematic

plots: $(if $(PLOT_VIEW),,layout)
	signoff sim $(SWEEPS) swing -j 2 --corner $(CORNERS) $(PLOT_VIEW)
	signoff sim $(CONFIG) line -j 2 --corner $(CORNERS) $(PLOT_VIEW)
	$(PYTHON) -m kbias.plots compliance build/signoff/sweeps.sim.swing/spec
	$(PYTHON) -m kbias.plots supply build/signoff/kunzite_bias.sim.line/spec

clean:
	rm -rf build
