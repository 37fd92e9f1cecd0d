PYTHON ?= python3
VENV := .venv
PY := $(CURDIR)/$(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# signoff runs fault builds with python3 from the PATH, which must be the project's environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export OMP_NUM_THREADS := 1

timed = start=$$(date +%s); $(2); status=$$?; echo "time $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: models test unit sample signoff pending clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet $$($(PYTHON) -c 'import tomllib; print(" ".join(tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"]))')
	touch $@

models: $(VENV)/installed
	@$(call timed,models,$(PY) -m quietline models)

test: $(VENV)/installed
	@$(MAKE) --no-print-directory unit
	@$(MAKE) --no-print-directory sample
	@$(MAKE) --no-print-directory signoff

unit: $(VENV)/installed
	@$(call timed,unit tests,$(PY) -m pytest -q tests)

sample: $(VENV)/installed
	@$(call timed,CI sample,$(PY) -m quietline sample)

signoff: $(VENV)/installed
	@failed=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || failed=1; \
	  echo "time signoff run $$config: $$(( $$(date +%s) - start )) s"; \
	done; exit $$failed

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
