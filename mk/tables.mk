# Result tables of the README and the datasheet from a signoff run

TABLES_RUN ?= build/signoff/bastap
TABLES_REVISION ?=

.PHONY: tables

# rewrite every marked result table from the run's values and bench logs
tables: venv
	@test -n "$(TABLES_REVISION)" || { echo "tables: set TABLES_REVISION to the git revision of the run"; exit 1; }
	$(VENV_PYTHON) scripts/results_tables.py --run $(TABLES_RUN) --revision $(TABLES_REVISION)
