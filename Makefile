PYTHON ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
export TMPDIR ?= /tmp

.PHONY: all venv tables channel test lane check clean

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
	$(SIGNOFF) sim signoff/rx.toml lane --corner tt

check: venv test
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build $(VENV)
