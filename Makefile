# SHARD: ten phases of a 2.000 GHz clock from an analog micropipeline ring (IHP SG13G2).
#
#   make demo   the main job: the macro from power-up and reset at typical, trim code 16
#               (transistors, schematic); prints lock time, frequency and the ten phase errors
#   make test   the tests: pytest on the measurement code, then the whole sign-off run
#   make sim BENCH=lock CORNER=tt [AT=code=0]   one bench at one corner while designing
#
# Needs ngspice, the IHP SG13G2 kit under $PDK_ROOT, python3 with numpy and pytest, and the
# sign-off command `signoff` (only its last line SIGNOFF PASS is a sign-off).

PYTHON ?= python3
BENCH  ?= lock
CORNER ?= tt
AT     ?=

.PHONY: demo test pytest signoff sim clean

demo:
	@mkdir -p build
	signoff sim signoff/shard.toml lock --corner tt --at code=16 > build/demo.log
	@tr ',' '\n' < build/demo.log | grep -E "lock_ns|locked|freq_ghz|vring_v|phase_err_t[0-9]_deg|phase_err_max_deg" \
	  | sed 's/^ *//; s/ and [0-9]* more$$//' || { cat build/demo.log; exit 1; }

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/shard.toml

sim:
	signoff sim signoff/shard.toml $(BENCH) --corner $(CORNER) $(if $(AT),--at $(AT))

clean:
	rm -rf build
