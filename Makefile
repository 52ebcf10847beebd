# SHARD: ten phases of a 2.000 GHz clock from an analog micropipeline ring (IHP SG13G2).
#
#   make demo   the main job: the macro from power-up and reset at typical, trim code 16, on the
#               extracted core; prints lock time, frequency and the ten phase errors
#   make test   the tests: pytest on the measurement code, then the whole sign-off run
#   make sim BENCH=lock CORNER=tt [AT=code=0]   one bench at one corner while designing
#   make layout     the core's GDS (build/layout/shard_core.gds) from layout/shard_core.tcl
#   make layout-png the picture doc/shard_core-layout.png
#   make plots      doc/sep-curve.png from a sep run at typical; installs matplotlib for it
#   make datasheet-plots  the datasheet's curves from the demo run and make model-records' runs
#   make crossings  each block's shortest bench once at the corner crossings (outside CI)
#   make model-records  the trim bench at every corner, its model parameters copied to
#               tests/cases/model_CORNER.params, then the model's f at 32 codes and its trim at
#               every REFCLK case (outside CI; the results go in doc/design-notes.md)
#
# Needs ngspice, Magic, the IHP SG13G2 kit under $PDK_ROOT, python3 with numpy and pytest, and the
# sign-off command `signoff` (only its last line SIGNOFF PASS is a sign-off).

PYTHON ?= python3
BENCH  ?= lock
CORNER ?= tt
AT     ?=
PDK_ROOT ?= /opt/pdk
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# KLayout's Python module, for the layout picture
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)

.PHONY: demo test pytest signoff sim layout layout-png plots datasheet-plots crossings model-records clean

demo: layout
	@mkdir -p build
	@# the sim exits 1 because reach_high is judged at code 16 too; the figures below must be there
	-signoff sim signoff/shard.toml lock --corner tt --at code=16 > build/demo.log
	@grep -q "locked=1" build/demo.log || { cat build/demo.log; echo "demo: the macro did not lock" >&2; exit 1; }
	@tr ',' '\n' < build/demo.log | grep -E "lock_ns|locked|freq_ghz|vring_v|phase_err_t[0-9]_deg|phase_err_max_deg" \
	  | sed 's/^ *//; s/ and [0-9]* more$$//' || { cat build/demo.log; exit 1; }

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration is run, and the target fails if any of them fails. The core's short run goes
# alongside the macro's, sharing the cores; its report is printed after the macro's.
signoff: layout
	@mkdir -p build
	status=0; \
	signoff run signoff/shard_core.toml > build/signoff_core.log 2>&1 & core=$$!; \
	signoff run signoff/shard.toml || status=1; \
	wait $$core || status=1; \
	cat build/signoff_core.log; \
	exit $$status

sim: layout
	signoff sim signoff/shard.toml $(BENCH) --corner $(CORNER) $(if $(AT),--at $(AT))

# Magic exits 0 after a script error, so the target checks for the GDS and the script's last line.
layout:
	@mkdir -p build/layout
	rm -f build/layout/shard_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/shard_core.tcl < /dev/null > build/layout.log 2>&1
	@grep "^shard_core:" build/layout.log && test -s build/layout/shard_core.gds \
	  || { cat build/layout.log; echo "layout: Magic wrote no GDS" >&2; exit 1; }

layout-png: layout
	$(PYTHON_KLAYOUT) scripts/layout_png.py build/layout/shard_core.gds shard_core doc/shard_core-layout.png 500

# matplotlib is used only here, so the target installs it
plots:
	$(PYTHON) -m pip install -q --disable-pip-version-check "matplotlib>=3.8"
	rm -rf build/signoff/shard.sim.sep
	signoff sim signoff/shard.toml sep --corner tt
	$(PYTHON) scripts/plot_sep.py

# after `make demo` and `make model-records`; SOURCE names the commit of those runs
datasheet-plots:
	$(PYTHON) -m pip install -q --disable-pip-version-check "matplotlib>=3.8"
	$(PYTHON) scripts/plot_datasheet.py --source "$(SOURCE)"

# one-off, outside CI: the DAC, regulator, core and macro benches at the crossings of the ranges;
# the regulator at the end of the trim range that binds there (slow: code 31, fast: code 0), the
# macro at both ends
CROSSINGS = ss_cold_1v32 ff_hot_1v08 ff_hot_slowrc ss_cold_fastrc
crossings: layout
	mkdir -p build/crossings
	for c in $(CROSSINGS); do \
	  case $$c in ss*) code=31 ;; *) code=0 ;; esac; \
	  signoff sim benches/crossings/shard.toml dac --corner $$c --out build/crossings/dac_$$c > build/crossings/dac_$$c.log 2>&1; \
	  signoff sim benches/crossings/shard.toml regloop --corner $$c --at code=$$code --out build/crossings/regloop_$$c > build/crossings/regloop_$$c.log 2>&1; \
	  signoff sim benches/crossings/shard.toml lock --corner $$c --at code=0,31 --out build/crossings/lock_$$c > build/crossings/lock_$$c.log 2>&1; \
	  signoff sim benches/crossings/shard_core.toml core --corner $$c --out build/crossings/core_$$c > build/crossings/core_$$c.log 2>&1; \
	done
	grep -h "^row" build/crossings/*.log

# the parameter files are generated: each starts with a line naming this target and its run
CORNERS = tt ss_hot ss_cold ff_hot ff_cold
model-records: layout
	mkdir -p build/records
	for c in $(CORNERS); do \
	  rm -rf build/records/trim_$$c; \
	  signoff sim signoff/shard.toml trim --corner $$c --out build/records/trim_$$c \
	    > build/records/trim_$$c.log 2>&1 & \
	done; wait
	for c in $(CORNERS); do \
	  params=build/records/trim_$$c/spec/trim/$$c/shard_model.params; \
	  test -s $$params || { echo "model-records: no parameters at $$c" >&2; exit 1; }; \
	  { echo "# generated by make model-records (benches/trim.tcl at $$c, commit $$(git rev-parse --short HEAD))"; \
	    cat $$params; } > tests/cases/model_$$c.params; \
	done
	grep -h "^trim " build/records/trim_*.log
	tclsh scripts/model_records.tcl build/records/model $(foreach c,$(CORNERS),tests/cases/model_$(c).params)
	f31=$$(awk '$$1 == 31 {print $$2}' build/records/model/ss_cold.freq); \
	{ echo "# generated by make model-records: the ss_cold parameters with the ring's frequency scaled"; \
	  echo "# so that code 31 runs at 1.939 GHz, the transistors' figure there (the model gives $$f31)"; \
	  awk -v k=$$(echo "1.939 $$f31" | awk '{print $$1/$$2}') \
	    '/^#/ {next} $$1 == "ring" {printf "ring %s %.6e\n", $$2, $$3*k; next} {print}' \
	    tests/cases/model_ss_cold.params; } > tests/cases/model_ss_cold_1g939.params

clean:
	rm -rf build
