# Set-up, the CI sample and the tests. The README names the two commands to use.

PYTHON ?= python3
VENV ?= .venv
PY := $(VENV)/bin/python
CONFIG ?= configs/ci.toml
STUDY ?= configs/study.toml
# the study's cells characterised fresh, beyond the aged cells of its configuration
STUDY_FRESH ?= DFFHQNx1_ASAP7_75t_R DFFHQNx3_ASAP7_75t_R SDFLx1_ASAP7_75t_R DLLx1_ASAP7_75t_R DHLx2_ASAP7_75t_R \
    ICGx2_ASAP7_75t_R
# the corners of the fresh libraries, of the mean method's ageing and of the wrapper check
CORNERS ?= tt ss ff
# cells whose fresh run fails at ss or ff, left out of the study's libraries there and listed in signoff/pending
SS_FAILED ?= ICGx2_ASAP7_75t_R
FF_FAILED ?= SDFLx1_ASAP7_75t_R

.PHONY: sample study test check-wrapper check-charged check-duty check-tail signoff clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet --editable '.[test]'
	touch $@

# the surrogate is fitted from the committed training record, propagated into the aged views and confirmed in
# ngspice
sample: $(VENV)/installed
	$(PY) -m ilex fresh --config $(CONFIG)
	$(PY) -m ilex ageing --config $(CONFIG)
	$(PY) -m ilex fit --config $(CONFIG)
	$(PY) -m ilex recheck --config $(CONFIG)
	$(PY) -m ilex propagate --config $(CONFIG)
	$(PY) -m ilex views --config $(CONFIG)
	$(PY) -m ilex playback --config $(CONFIG)
	$(PY) -m ilex quantile-rank --config $(CONFIG)
	$(PY) -m ilex montecarlo --config $(CONFIG)
	$(PY) -m ilex direct --config $(CONFIG)
	$(PY) -m ilex report --config $(CONFIG)

# the study run: a new training record, then the confirmation at both unseen entries and every table
study: $(VENV)/installed
	$(PY) -m ilex fresh --config $(STUDY) --corner tt $(addprefix --cell ,$(STUDY_FRESH))
	$(PY) -m ilex fresh --config $(STUDY) --corner ss $(addprefix --cell ,$(filter-out $(SS_FAILED),$(STUDY_FRESH)))
	$(PY) -m ilex fresh --config $(STUDY) --corner ff $(addprefix --cell ,$(filter-out $(FF_FAILED),$(STUDY_FRESH)))
	signoff run signoff/study-fresh.toml
	signoff run signoff/study-fresh-icgx2.toml
	signoff run signoff/study-fresh-sdflx1.toml
	$(PY) -m ilex ageing --config $(STUDY) $(addprefix --corner ,$(CORNERS))
	$(PY) -m ilex training --config $(STUDY)
	$(PY) -m ilex fit --config $(STUDY)
	$(PY) -m ilex recheck --config $(STUDY)
	$(PY) -m ilex propagate --config $(STUDY)
	$(PY) -m ilex views --config $(STUDY)
	$(PY) -m ilex playback --config $(STUDY)
	$(PY) -m ilex quantile-rank --config $(STUDY)
	$(PY) -m ilex montecarlo --config $(STUDY)
	$(PY) -m ilex direct --config $(STUDY)
	$(PY) -m ilex report --config $(STUDY)
	signoff run signoff/study-aged.toml

test: $(VENV)/installed
	$(PY) -m pytest -q

check-wrapper: $(VENV)/installed
	$(PY) -m ilex check-wrapper --config $(CONFIG) $(addprefix --corner ,$(CORNERS))

check-charged: $(VENV)/installed
	$(PY) -m ilex check-charged --config $(CONFIG)

check-duty: $(VENV)/installed
	$(PY) -m ilex check-duty --config $(CONFIG)

check-tail: $(VENV)/installed
	$(PY) -m ilex check-tail --config $(CONFIG)

signoff: sample
	signoff run signoff/sample-fresh.toml
	signoff run signoff/sample-aged.toml

clean:
	rm -rf build
