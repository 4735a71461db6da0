CONFIG := signoff/cuatro_biquad.toml
PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: all test unit signoff pending clean

all:
	signoff sim $(CONFIG) ac burst --corner tt

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
