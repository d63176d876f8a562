PYTHON ?= python3
SIGNOFF ?= signoff
CELLS := and2 tap fill1 fill2 fill4
INSTALLED := build/.installed
CI_LIMIT_S := 3600

.PHONY: all install cells views extract bench study test pytest signoff ci-time clean

all: cells

# the package and the Python packages it imports, once for each change of pyproject.toml
install: $(INSTALLED)

$(INSTALLED): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	@mkdir -p build
	@touch $@

# schematic, layout, LEF and Verilog of every cell into build/
cells: install
	$(PYTHON) -m birail views $(CELLS)

# copy the generated views over the committed ones, after a change to a description
views: cells
	cp build/cdl/*.cdl cdl/
	cp build/lef/birail__*.lef lef/
	cp build/verilog/*.v verilog/

# draws each cell itself, so that its time runs from the description
extract: install
	$(PYTHON) -m birail extract $(CELLS)

bench: extract
	$(PYTHON) -m birail bench and2

study: install
	$(PYTHON) benches/and2_study.py

pytest: install
	$(PYTHON) -m pytest -q tests

signoff: cells
	$(SIGNOFF) run signoff/birail.toml

test: cells pytest signoff

# the whole CI on two cores, with its wall time; fails past the CI budget of 60 minutes
ci-time:
	@mkdir -p build
	@start=$$(date +%s); \
	CI=true taskset -c 0,1 bash .ci/run; status=$$?; \
	end=$$(date +%s); \
	echo "ci on 2 cores: $$((end - start)) s, exit $$status"; \
	echo "ci-2-cores,all,$$((end - start))" >> build/times.csv; \
	if [ $$((end - start)) -gt $(CI_LIMIT_S) ]; then echo "ci-time: over $(CI_LIMIT_S) s"; exit 1; fi; \
	exit $$status

clean:
	rm -rf build
