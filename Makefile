PYTHON ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
export TMPDIR ?= /tmp

.PHONY: all venv tables channel test lane model lane508 model-bench check clean rtl-lint rtl-synth

all: venv

$(VENV)/stamp: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/stamp

tables: venv
	$(PY) tables/gen_tables.py

channel: venv
	$(PY) -m model.channel ladder

test: venv
	$(PY) -m pytest -q tests

lane: venv
	@$(SIGNOFF) sim signoff/rx.toml lane --corner tt --out build/signoff/lane; status=$$?; \
	echo "== the lane's sampling instant against its eye and the model (tt)"; \
	grep -E '^(instant_measured_ps|instant_predicted_ps|eye_left_ps|eye_right_ps|sampling_offset_ps) = ' \
	  build/signoff/lane/spec/lane/tt/command.log || status=1; \
	exit $$status

model: venv
	@$(SIGNOFF) sim signoff/rx.toml model --corner tt --out build/signoff/model; status=$$?; \
	echo "== bathtub (tt)"; cat build/signoff/model/spec/model/tt/bathtub.txt || status=1; \
	exit $$status

lane508: venv
	LANE_BITS_CHECKED=508 $(SIGNOFF) sim signoff/rx.toml lane --corner tt,slow,fast --out build/signoff/lane508

model-bench: venv
	$(PY) -m model.plant

check: venv test
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	mkdir -p build; times > build/check_times.txt; \
	cpu=$$(tail -n 1 build/check_times.txt | awk '{ split($$1, u, /[ms]/); split($$2, s, /[ms]/); \
	  printf "%.1f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }'); \
	echo "== CPU minutes of the sign-off runs, item by item of the CI budget"; \
	$(PY) benches/run_times.py build/signoff/rx $$cpu || status=1; \
	exit $$status

RTL := $(sort $(wildcard rtl/*.sv))

rtl-lint:
	verilator --lint-only -Wall --top-module rx_logic $(RTL)

# Yosys's abc hangs on a long TMPDIR.
rtl-synth:
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log \
	  -p "read_slang $(RTL) --top rx_logic; synth -top rx_logic; stat; write_verilog -noattr build/rtl/rx_logic.v"

clean:
	rm -rf build $(VENV)
