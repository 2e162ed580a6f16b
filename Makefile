# flaramp: set-up, the main job and the tests. See README.
# Set-up (two commands): `sudo apt-get install -y --no-install-recommends make python3
# python3-numpy patch git iverilog`
# and `make tools`.
# Main job: `make main`. Tests: `make test`. The drawn core's LEF abstract: `make lef`.
# The stability map, recorded outside CI: `make stability-map [JOBS=2]`.

SIGNOFF ?= signoff
CONFIG  := signoff/flaramp.toml

.PHONY: tools main test unit lock layout rules lef layout-png crossings model-long datasheet-runs plots stability-map clean

# Checks that the tools and the kit that the benches need are there; fails if one is missing.
tools:
	@command -v ngspice >/dev/null || { echo "missing: ngspice"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "missing: signoff"; exit 1; }
	@command -v python3 >/dev/null || { echo "missing: python3"; exit 1; }
	@command -v patch >/dev/null || { echo "missing: patch"; exit 1; }
	@command -v iverilog >/dev/null && command -v vvp >/dev/null || { echo "missing: iverilog"; exit 1; }
	@python3 -c "import numpy" || { echo "missing: numpy for python3"; exit 1; }
	@command -v magic >/dev/null || { echo "missing: magic"; exit 1; }
	@command -v klayout >/dev/null || { echo "missing: klayout"; exit 1; }
	@python3 -c "import klayout.db" || { echo "missing: the klayout module for python3"; exit 1; }
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models" || \
	  { echo "missing: the IHP SG13G2 kit under PDK_ROOT"; exit 1; }
	@$(SIGNOFF) validate $(CONFIG)
	@$(SIGNOFF) validate signoff/flaramp_core.toml
	@echo "tools: ngspice, signoff, python3 with numpy, patch, iverilog, magic, klayout and the kit are present"

# The main job: the drawn core, extracted, at typical: the loop at 0.15, 1 and 1.5 nF, the local
# loop at 0.15 nF, the 10-bit ramp into 1 nF and EN's wake-up to a 0.3 V input into 1.5 nF, six
# runs side by side, then a table of their figures against the rows' limits.
# The map bench is the loop deck with no rows, so each load is one run. The local bench has rows at
# other lines and currents, so rline and iload are pinned to fold them into one run, and a row of
# mismatch samples, which --samples 0 leaves out (its ten samples would run one after another).
MAIN := build/main

main: layout
	rm -rf $(MAIN) && mkdir -p $(MAIN)
	$(SIGNOFF) sim $(CONFIG) map --corner tt --at vout=0.3 --at cload=150p,1n,1.5n -j 3 \
	  --out $(MAIN)/loop > $(MAIN)/loop.txt 2>&1 & \
	$(SIGNOFF) sim $(CONFIG) local --corner tt --at cload=150p --at vout=0.3 --at rline=0 \
	  --at iload=0 -j 1 --samples 0 --out $(MAIN)/local > $(MAIN)/local.txt 2>&1 & \
	$(SIGNOFF) sim $(CONFIG) ramp --corner tt --at cload=1n -j 1 \
	  --out $(MAIN)/ramp > $(MAIN)/ramp.txt 2>&1 & \
	$(SIGNOFF) sim $(CONFIG) powerdown --corner tt --at cload=1.5n --at vin=0.3 --at tlow=40u \
	  --at ramp=0 -j 1 --out $(MAIN)/wake > $(MAIN)/wake.txt 2>&1 & \
	wait
	python3 scripts/main_table.py $(MAIN)/loop.txt $(MAIN)/local.txt $(MAIN)/ramp.txt \
	  $(MAIN)/wake.txt

# The project's own tests, the sign-off run, the pending list, and "N passed, N failed".
test:
	bash tests/run_all.sh

# The project's own tests alone.
unit:
	python3 -m unittest discover -s tests -v

# The copy of the locked limits must equal the lock beside the project.
lock:
	$(SIGNOFF) lock

# The drawn core: Magic draws build/flaramp.gds (and a flat build/flaramp.mag) from the kit's
# generators, then EXTBlock is added over the rppd resistors, which Magic leaves out.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON  ?= $(or $(PYTHON_EXE),python3)

layout:
	mkdir -p build
	rm -f build/flaramp.gds build/flaramp.mag
	cd build && magic -dnull -noconsole -rcfile $(MAGICRC) ../layout/flaramp.tcl \
	  </dev/null >flaramp.magic.log 2>&1 || { tail -5 flaramp.magic.log; exit 1; }
	test -s build/flaramp.gds -a -s build/flaramp.mag
	$(PYTHON) layout/extblock.py build/flaramp.gds

# The project's own check of the drawn core: LU.b and the space beside wide metal lines.
rules: layout
	$(PYTHON) layout/rules.py build/flaramp.gds

# The LEF abstract of the drawn core, build/flaramp.lef, from the flat .mag: every port a pin on
# its own metal, the rest under OBS.
lef: layout
	rm -f build/flaramp.lef
	cd build && magic -dnull -noconsole -rcfile $(MAGICRC) ../layout/lef.tcl \
	  </dev/null >flaramp.lef.log 2>&1 || { tail -5 flaramp.lef.log; exit 1; }
	test -s build/flaramp.lef

# The layout plot of the documents, doc/plots/layout.png, drawn by KLayout from the GDS.
layout-png: layout
	klayout -zz -r layout/plot_layout.py -rd gds=build/flaramp.gds -rd png=doc/plots/layout.png

# The crossings of the ranges, run once outside CI; doc/crossings.md records their figures.
crossings: layout
	bash crossings/run.sh

# The model's long runs on one parameter set (1 nF, typical): a frame of eight 10-bit ramps with
# resets and the 14-bit ramp, measured into build/model/long/results.md, failures too.
# The parameter file comes from the model's bench on the drawn core at typical, into 1 nF.
MODEL_PARAMS ?= build/model/flaramp_tt_1n.params

build/flaramp.gds:
	$(MAKE) layout

build/model/flaramp_tt_1n.params: build/flaramp.gds
	$(SIGNOFF) sim $(CONFIG) model --corner tt --at cload=1n --out build/model/sim -j 1
	mkdir -p build/model
	cp build/model/sim/spec/model/tt_cload_1n/flaramp_tt_1n.params $@

model-long: $(MODEL_PARAMS)
	python3 model/long_runs.py --params "$(MODEL_PARAMS)" --out build/model/long

# The datasheet's runs on the extracted core and on the schematic, into build/datasheet, at 3
# cores at most; then its plots in doc/plots from them and from the last sign-off run.
datasheet-runs:
	bash scripts/datasheet_runs.sh

plots:
	@python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install matplotlib
	python3 scripts/plots.py

# The stability map on the extracted core: phase margin and the power-up's still end over the
# ramp line's resistance (the ladder of benches/line.inc) and the load, at tt and ss_cold, into
# build/stability_map/map.md and doc/plots/stability_map.png. A point that rings fails its run in
# signoff, so signoff's status is left to the map, which fails on a missing or unparsed point.
# 72 runs of about 1.5 CPU minutes each.
JOBS        ?= 2
MAP_CORNERS ?= tt,ss_cold
MAP_RLINE   ?= 0,100,250,500,1000,2000
MAP_CLOAD   ?= 100p,150p,300p,500p,1n,1.5n
MAP_OUT     ?= build/stability_map
MAP_PNG     ?= doc/plots/stability_map.png

stability-map: layout
	@python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install matplotlib
	$(SIGNOFF) sim $(CONFIG) map --corner $(MAP_CORNERS) --at rline=$(MAP_RLINE) \
	  --at cload=$(MAP_CLOAD) -j $(JOBS) --out $(MAP_OUT)/sim || \
	  echo "signoff sim exited $$?; the map gives each point's state"
	python3 scripts/stability_map.py --run $(MAP_OUT)/sim --corners $(MAP_CORNERS) \
	  --rline $(MAP_RLINE) --cload $(MAP_CLOAD) --md $(MAP_OUT)/map.md --png $(MAP_PNG)

clean:
	rm -rf build
