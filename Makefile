# Lirac: `make run` characterises the default study, `make test` is what CI runs.
PYTHON ?= python3
VENV := .venv
LIRAC := $(VENV)/bin/lirac
STUDY ?= studies/release.toml
JOBS ?= 2

export PDK := ihp-sg13g2

.PHONY: run test venv characterise library paths wires report signoff clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

venv: $(VENV)/installed

run: venv
	$(LIRAC) run $(STUDY) --jobs $(JOBS)

characterise: venv
	$(LIRAC) characterise $(STUDY) --jobs $(JOBS)

# the combinational study, outside CI: its Liberty into build/combinational/<corner>/, signed off
# whatever the verdict, then its report; JOBS sets the local workers, SCHEDULER a dask.distributed one
LIBRARY_STUDY ?= studies/combinational.toml
library: venv
	$(LIRAC) characterise $(LIBRARY_STUDY) --jobs $(JOBS) $(if $(SCHEDULER),--scheduler $(SCHEDULER))
	signoff run signoff/combinational.toml; verdict=$$?; \
	$(LIRAC) library-report && exit $$verdict

paths: venv
	$(LIRAC) paths $(STUDY) --jobs $(JOBS)

wires: venv
	$(LIRAC) wires $(STUDY) --jobs $(JOBS)

report: venv
	$(LIRAC) report

signoff:
	signoff run signoff/lirac.toml

test: venv
	$(VENV)/bin/python -m pytest -q
	$(LIRAC) characterise $(STUDY) --jobs $(JOBS) --committed liberty
	$(LIRAC) paths $(STUDY) --jobs $(JOBS)
	$(LIRAC) wires $(STUDY) --jobs $(JOBS)
	# the report and the pending check run whatever signoff's verdict, and its exit status is kept
	signoff run signoff/lirac.toml; verdict=$$?; \
	$(LIRAC) report && $(LIRAC) pending --check && exit $$verdict

clean:
	rm -rf build reports
