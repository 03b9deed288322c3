PYTHON ?= python3
CORNER ?= tt
OUT ?= build/signoff/make

.PHONY: all loop test pytest signoff deps clean

all: loop

loop:
	signoff sim signoff/camadsm.toml loop_dc --corner $(CORNER) --samples 0 --out $(OUT)

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

test: pytest signoff

clean:
	rm -rf build
