# the venv's python; a fault's copy of the project inherits it from the environment
PYTHON ?= $(firstword $(wildcard $(CURDIR)/.venv/bin/python) python3)
export PYTHON
RUN := PYTHONPATH=$(CURDIR) $(PYTHON)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: venv gds devtable cells check-layout study mc offset-corners memory frontier energy candidates candidate-table powerup signoff test

venv:
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e '.[test]'

gds:
	$(RUN) -m runmatch.build --out build
	$(RUN) -m runmatch.cli block strongarm --spec spec/strongarm.toml --out build

# every candidate finger at every corner and temperature, in ngspice; the table is committed
devtable:
	$(RUN) -m runmatch.sizing.devtable --spec spec/strongarm.toml --out runmatch/sizing/devtable.csv --runs build/devtable

# committed schematics, written from the same circuit description as the layouts
cells: gds
	cp build/spice/*.spice cells/

check-layout:
	$(RUN) -m runmatch.check --gds build/gds --spec spec

# the sizing model beside the transient bench on the committed schematic and on the extracted comparator;
# the table names its runs. signoff sim exits 1 where a row is missed; the study reads every figure it needs
# and fails without one
study: gds
	signoff sim signoff/strongarm.toml tran --schematic --samples 0 --out build/study \
	  || echo "make study: signoff sim exited with status $$?; the study follows"
	signoff sim signoff/strongarm.toml tran --samples 0 --out build/study_extracted \
	  || echo "make study: signoff sim exited with status $$? on the extracted comparator; the study follows"
	$(RUN) -m runmatch.study.model --prediction build/sizing/strongarm.json --values build/study/spec/values.csv \
	  --extracted build/study_extracted/spec/values.csv \
	  --run "signoff sim signoff/strongarm.toml tran --samples 0, with --schematic and without, at commit $$(git describe --always --dirty)" \
	  --out doc/sizing_study.rst

# mismatch samples of the offset and transient benches over every core, one ngspice thread a run.
# N is a count of samples (CI's rows run 40). SCHEMATIC runs them on another sizing's netlist, which
# is then simulated as a schematic; otherwise signoff takes the extracted netlist once there is a layout.
# BENCHES=offset runs the offset bench alone, and AT passes signoff sim's --at, as
# BENCHES=offset AT=preceding=0 starts every offset trial from the operating point (signoff refuses an
# --at on a parameter that a bench's deck never uses, and the transient bench has no preceding period).
# CORNER runs every sample at that one corner, as BENCHES=offset CORNER=ff AT=temp=175 runs the offset
# row's highest point
BENCHES ?= offset tran
N ?= 40
SCHEMATIC ?= cells/strongarm.spice
MC_OUT ?= build/mc

# N is checked as the Makefile is read, so a bad count stops make mc with one line before signoff sim starts
ifneq ($(filter mc,$(MAKECMDGOALS)),)
MC_REFUSAL := $(shell $(RUN) -m runmatch.study.mc --check --samples='$(subst ','\'',$(N))' 2>&1)
$(if $(MC_REFUSAL),$(error $(MC_REFUSAL)))
endif

# signoff sim exits 1 where a row is missed or a run printed no figure; the statistics still read what the
# runs left, and make mc then fails with signoff sim's status
mc:
	status=0; \
	signoff sim signoff/strongarm.toml $(BENCHES) --samples $(N) -j $$(nproc) --out $(MC_OUT) $(if $(CORNER),--corner $(CORNER)) $(if $(AT),--at $(AT)) \
	  -D strongarm_schematic=$(SCHEMATIC) $(if $(filter-out cells/strongarm.spice,$(SCHEMATIC)),--schematic) \
	  || status=$$?; \
	if [ $$status -ne 0 ]; then echo "make mc: signoff sim exited with status $$status; the statistics follow" >&2; fi; \
	$(RUN) -m runmatch.study.mc --runs $(MC_OUT)/spec --samples $(N) --json $(MC_OUT)/summary.json \
	  $(if $(filter-out offset,$(BENCHES)),,--offset-only); \
	statistics=$$?; \
	if [ $$status -eq 0 ]; then status=$$statistics; fi; \
	exit $$status

# the offset row at OFFSET_POINTS (corner:temperature), N samples each on the extracted comparator, beside
# the sizer's model in doc/offset_corners.rst; ff and 175 C is the highest of the nine points
OFFSET_POINTS ?= tt:27 ff:175
OFFSET_OUT ?= build/offset
offset-corners: gds
	for point in $(OFFSET_POINTS); do \
	  $(MAKE) mc BENCHES=offset N=$(N) CORNER=$${point%%:*} AT=temp=$${point##*:} MC_OUT=$(OFFSET_OUT)/$$point \
	    || echo "make offset-corners: make mc exited with status $$? at $$point; the table reads what it left"; \
	done
	$(RUN) -m runmatch.study.corners --sizing build/sizing/strongarm.json \
	  $(foreach point,$(OFFSET_POINTS),--point $(OFFSET_OUT)/$(point)) \
	  --run "make offset-corners N=$(N) at commit $$(git describe --always --dirty)" --out doc/offset_corners.rst

# the memory bench on the schematic at every point of its row, one ngspice thread a run, then the
# thresholds' table. BRACKET asks for a bracket of at most that many mV (the bench's own is 40 mV / 1024)
MEMORY_OUT ?= build/memory
JOBS ?= $(shell nproc)

# BRACKET is checked as the Makefile is read, so a bad value stops make memory with one line before signoff sim starts
ifneq ($(filter memory,$(MAKECMDGOALS)),)
ifneq ($(origin BRACKET),undefined)
MEMORY_REFUSAL := $(shell $(RUN) -m runmatch.study.memory --check --bracket='$(subst ','\'',$(BRACKET))' 2>&1)
$(if $(MEMORY_REFUSAL),$(error $(MEMORY_REFUSAL)))
endif
endif

memory:
	status=0; \
	signoff sim signoff/strongarm.toml memory --schematic -j $(JOBS) --out $(MEMORY_OUT) \
	  $(if $(BRACKET),--at memory_bracket_mv=$(BRACKET)) || status=$$?; \
	if [ $$status -ne 0 ]; then echo "make memory: signoff sim exited with status $$status; the table follows" >&2; fi; \
	$(RUN) -m runmatch.study.memory --runs $(MEMORY_OUT)/spec $(if $(BRACKET),--bracket $(BRACKET)); \
	table=$$?; \
	if [ $$status -eq 0 ]; then status=$$table; fi; \
	exit $$status

# the energy and offset frontier of the sizing study (about 45 minutes on 8 cores, outside CI): the
# sizer at every offset target, make mc N=300 at the simulated ones, and at the committed sizing the
# offset with the mismatch on the pair alone and on the latch alone; doc/offset_study.rst names the run
FRONTIER_PREDICTED := 2.5
FRONTIER_SIMULATED := 3.0 3.5 3.68
FRONTIER_CHOSEN := 3.68
frontier:
	for target in $(FRONTIER_PREDICTED) $(FRONTIER_SIMULATED); do \
	  mkdir -p build/frontier/$$target && \
	  sed "s/^offset_mv = .*/offset_mv = $$target/" spec/strongarm.toml > build/frontier/$$target/strongarm.toml && \
	  $(RUN) -m runmatch.cli block strongarm --spec build/frontier/$$target/strongarm.toml \
	    --out build/frontier/$$target || exit 1; \
	done
	for target in $(FRONTIER_SIMULATED); do \
	  $(MAKE) mc N=300 SCHEMATIC=build/frontier/$$target/spice/strongarm.spice MC_OUT=build/frontier/$$target/mc \
	    || echo "make frontier: make mc exited with status $$?; the tables read what it left"; \
	done
	for group in pair latch; do \
	  $(RUN) -m runmatch.study.variants only --keep $$group --out build/frontier/only_$$group.spice || exit 1; \
	  signoff sim signoff/strongarm.toml offset --schematic --samples 300 -j $$(nproc) --out build/frontier/split_$$group \
	    -D strongarm_schematic=build/frontier/only_$$group.spice \
	    || echo "make frontier: signoff sim exited with status $$?; the tables follow"; \
	done
	$(RUN) -m runmatch.study.frontier $(foreach target,$(FRONTIER_PREDICTED) $(FRONTIER_SIMULATED),--point $(target)=build/frontier/$(target)) \
	  --chosen $(FRONTIER_CHOSEN) --split pair=build/frontier/split_pair --split latch=build/frontier/split_latch \
	  --run "make frontier at commit $$(git describe --always --dirty)" --out doc/offset_study.rst

# the transient bench's energy split by branch and by node at tt and 27 C, into doc/energy_study.rst.
# NETLIST takes a candidate under build/spice/; its tables go under build/energy/ and into a document only
# where ENERGY_DOC names one
NETLIST ?= cells/strongarm.spice
ENERGY_DOC ?= $(if $(filter cells/strongarm.spice,$(NETLIST)),doc/energy_study.rst)

ifneq ($(filter energy,$(MAKECMDGOALS)),)
ENERGY_REFUSAL := $(shell $(RUN) -m runmatch.study.energy --check --netlist='$(subst ','\'',$(NETLIST))' 2>&1)
$(if $(ENERGY_REFUSAL),$(error $(ENERGY_REFUSAL)))
endif

energy:
	$(RUN) -m runmatch.study.energy --netlist '$(NETLIST)' --out build/energy $(if $(ENERGY_DOC),--doc $(ENERGY_DOC)) \
	  --run "make energy$(if $(filter-out cells/strongarm.spice,$(NETLIST)), NETLIST=$(NETLIST)) at commit $$(git describe --always --dirty)"

# the comparator's candidate structures (spec/candidates/strongarm.toml), outside CI: each sized, its
# netlists under build/spice/candidates/, the transient bench at the nine points on the candidate, its
# quarter tail, its tail at the least L and that tail quartered, the memory bench at the nine points and
# make mc N=300; then the candidate table in doc/energy_study.rst. signoff sim exits 1 where a row is
# missed (the quarter tail misses the delay row by design); the table reads every figure it needs and
# fails without one. Each candidate's folder names the run in run.txt. CANDIDATE_NAMES runs some of
# them, in the order given; candidate-table reads the runs again without simulating
CANDIDATES_OUT ?= build/candidates
CANDIDATE_DOC ?= doc/energy_study.rst
CANDIDATE_NAMES = $(shell $(RUN) -m runmatch.study.candidates names)

candidates:
	$(RUN) -m runmatch.study.candidates write --out $(CANDIDATES_OUT)
	for name in $(CANDIDATE_NAMES); do \
	  echo "make candidates at commit $$(git describe --always --dirty)" > $(CANDIDATES_OUT)/$$name/run.txt; \
	  for variant in "" _quarter _short_tail _short_tail_quarter; do \
	    signoff sim signoff/strongarm.toml tran --schematic --samples 0 -j $(JOBS) --out $(CANDIDATES_OUT)/$$name/tran$$variant \
	      -D strongarm_schematic=build/spice/candidates/$$name$$variant.spice \
	      || echo "make candidates: signoff sim exited with status $$? on $$name$$variant"; \
	  done; \
	  signoff sim signoff/strongarm.toml memory --schematic -j $(JOBS) --out $(CANDIDATES_OUT)/$$name/memory \
	    -D strongarm_schematic=build/spice/candidates/$$name.spice \
	    || echo "make candidates: signoff sim exited with status $$? on the memory of $$name"; \
	done
	for name in $(CANDIDATE_NAMES); do \
	  $(MAKE) mc N=300 SCHEMATIC=build/spice/candidates/$$name.spice MC_OUT=$(CANDIDATES_OUT)/$$name/mc \
	    || echo "make candidates: make mc exited with status $$? on $$name; the table reads what it left"; \
	done
	$(MAKE) candidate-table

candidate-table:
	$(RUN) -m runmatch.study.candidates table --runs $(CANDIDATES_OUT) --doc $(CANDIDATE_DOC) \
	  --run "make candidates at commit $$(git describe --always --dirty)"

# the power-up deck (benches/strongarm_powerup.sp) at the nine points on NETLIST: the first decision
# after the supply comes up for both signs, and dp and dn at the end of the reset phase. The deck is not
# a bench of signoff/strongarm.toml, so its configuration is written under build/powerup/
POWERUP_OUT ?= build/powerup
powerup:
	mkdir -p $(POWERUP_OUT)
	printf '%s\n' 'include = "signoff/strongarm.limits.toml"' 'name = "powerup"' '' '[[cell]]' 'name = "strongarm"' \
	  'schematic = "$(NETLIST)"' 'layout = ""' '' '[[bench]]' 'name = "powerup"' 'deck = "benches/strongarm_powerup.sp"' \
	  > $(POWERUP_OUT)/powerup.toml
	signoff sim $(POWERUP_OUT)/powerup.toml powerup --schematic -j $(JOBS) --at temp=-40,27,175 --out $(POWERUP_OUT)/runs

# the datasheet is written after a failed run too, to show the failing rows, and make signoff then fails
# with the first status that is not 0
signoff:
	$(if $(strip $(CELL)),,$(error make signoff: CELL must name a configuration under signoff/, as in make signoff CELL=strongarm))
	status=0; \
	signoff run signoff/$(CELL).toml || status=$$?; \
	$(RUN) -m runmatch.datasheet --report build/signoff/$(CELL)/report.json --out doc/datasheets/$(CELL).md \
	  --run "make signoff CELL=$(CELL) at commit $$(git describe --always --dirty)"; \
	sheet=$$?; \
	if [ $$status -eq 0 ]; then status=$$sheet; fi; \
	exit $$status

# the benches' cross-check cases and the block command's timing run on their own, so that the log
# shows their figures
test:
	$(RUN) -m pytest -q --ignore=tests/test_tran_bench.py --ignore=tests/test_offset_bench.py \
	  --ignore=tests/test_memory_bench.py --ignore=tests/test_block_time.py \
	  --deselect tests/test_energy.py::TestCommittedSchematic
	$(RUN) -m pytest -v -rxXP tests/test_tran_bench.py tests/test_offset_bench.py tests/test_memory_bench.py \
	  tests/test_block_time.py tests/test_energy.py::TestCommittedSchematic
	$(MAKE) gds
	$(MAKE) check-layout
	status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); signoff run -v $$config || status=1; \
	  echo "$$config: $$(( $$(date +%s) - start )) s on $$(nproc) cores"; \
	done; \
	echo; echo "the offset and delay samples that signoff ran for strongarm, with the metastability z:"; \
	$(RUN) -m runmatch.study.mc --runs build/signoff/strongarm/spec --samples 40 --point tt:27 \
	  || echo "(the statistics exited with status $$?; signoff's rows above are the gate)"; \
	$(RUN) -m runmatch.study.mc --runs build/signoff/strongarm/spec --samples 40 --point ff:175 --offset-only \
	  || echo "(the statistics exited with status $$?; signoff's rows above are the gate)"; \
	echo; echo "signoff/pending:"; grep -v '^#' signoff/pending | sed '/^$$/d'; exit $$status
