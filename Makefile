JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
BUILD := build
CMAKE_BUILD := $(BUILD)/cmake
IDELCALC := $(CMAKE_BUILD)/idelcalc
# the simulation cache of the chain and device-sigma runs
CACHE ?= $(BUILD)/cache

SKY130_CORNER := tt_025C_1v80
SG13G2_CORNER := typ_1p20V_25C
SKY130_LIB := $(BUILD)/lib/sky130/$(SKY130_CORNER)/sky130_fd_sc_hd.lib
SG13G2_LIB := $(BUILD)/lib/sg13g2/$(SG13G2_CORNER)/sg13g2_stdcell.lib
EXTRACTED_LIB := $(BUILD)/lib/sky130_extracted/$(SKY130_CORNER)/sky130_fd_sc_hd.lib
EXTRACTED_CELLS := sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__nor4_2 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__mux2i_2 \
  sky130_fd_sc_hd__a2bb2oi_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1
EXTRACTED_SAMPLE := sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__nor4_2
EXTRACTED_NETLISTS := $(EXTRACTED_CELLS:%=$(BUILD)/extract/%.spice)

.PHONY: all build lib test merge sample extract pending bench-lib reports fault-nor4_2 clean

all: lib

build:
	cmake -S . -B $(CMAKE_BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(CMAKE_BUILD) -j $(JOBS)

# characterise the kits' default cells, refresh the committed cell files, merge
lib: build extract
	$(IDELCALC) characterise --kit kits/sky130.toml --corner $(SKY130_CORNER) --out $(BUILD)/cells/sky130/$(SKY130_CORNER) -j $(JOBS)
	$(IDELCALC) characterise --kit kits/sg13g2.toml --corner $(SG13G2_CORNER) --out $(BUILD)/cells/sg13g2/$(SG13G2_CORNER) -j $(JOBS)
	$(IDELCALC) characterise --kit kits/sky130.toml --corner $(SKY130_CORNER) --out $(BUILD)/cells/sky130_extracted/$(SKY130_CORNER) -j $(JOBS) \
	  --netlist $(BUILD)/extract/{cell}.spice $(EXTRACTED_CELLS:%=--cell %)
	for folder in sky130 sg13g2 sky130_extracted; do \
	  for file in $(BUILD)/cells/$$folder/*/*.lib $(BUILD)/cells/$$folder/*/*.json; do \
	    mkdir -p lib/$$folder/$$(basename $$(dirname $$file)) && cp $$file lib/$$folder/$$(basename $$(dirname $$file))/; \
	  done; \
	done
	$(MAKE) merge

extract: $(EXTRACTED_NETLISTS)

$(BUILD)/extract/%.spice: extract/extract.sh extract/extract_cell.tcl extract/check_sizes.py
	mkdir -p $(dir $@)
	PDK=sky130A extract/extract.sh $* $@

# the fixed sample that CI rebuilds from an empty cache; the committed files are left alone
sample: build extract
	$(IDELCALC) characterise --kit kits/sky130.toml --corner $(SKY130_CORNER) --out $(BUILD)/cells/sky130/$(SKY130_CORNER) -j $(JOBS) \
	  --cell sky130_fd_sc_hd__inv_8 --cell sky130_fd_sc_hd__nor4_2
	$(IDELCALC) characterise --kit kits/sg13g2.toml --corner $(SG13G2_CORNER) --out $(BUILD)/cells/sg13g2/$(SG13G2_CORNER) -j $(JOBS) \
	  --cell sg13g2_nor3_1 --cell sg13g2_buf_8
	$(IDELCALC) characterise --kit kits/sky130.toml --corner $(SKY130_CORNER) --out $(BUILD)/cells/sky130_extracted/$(SKY130_CORNER) -j $(JOBS) \
	  --netlist $(BUILD)/extract/{cell}.spice $(EXTRACTED_SAMPLE:%=--cell %)

# each corner folder holds the NLDM file of every cell and, from release 2, its *.variation.toml
merge:
	$(IDELCALC) merge --out $(SKY130_LIB) $(wildcard lib/sky130/$(SKY130_CORNER)/*.lib lib/sky130/$(SKY130_CORNER)/*.variation.toml)
	$(IDELCALC) merge --out $(SG13G2_LIB) $(wildcard lib/sg13g2/$(SG13G2_CORNER)/*.lib lib/sg13g2/$(SG13G2_CORNER)/*.variation.toml)
	$(IDELCALC) merge --out $(EXTRACTED_LIB) $(wildcard lib/sky130_extracted/$(SKY130_CORNER)/*.lib \
	  lib/sky130_extracted/$(SKY130_CORNER)/*.variation.toml)

# the calculator's tests read the merged libraries
test: build
	$(MAKE) merge
	cd $(CMAKE_BUILD) && ctest --output-on-failure -j $(JOBS)

# every cell of both kits from an empty cache, timed; the committed files are left alone
bench-lib: build
	rm -rf $(BUILD)/bench
	@start=$$(date +%s); \
	$(IDELCALC) characterise --kit kits/sky130.toml --corner $(SKY130_CORNER) -j $(JOBS) --out $(BUILD)/bench/cells/sky130 \
	  --cache $(BUILD)/bench/cache --run $(BUILD)/bench/run --quiet && \
	$(IDELCALC) characterise --kit kits/sg13g2.toml --corner $(SG13G2_CORNER) -j $(JOBS) --out $(BUILD)/bench/cells/sg13g2 \
	  --cache $(BUILD)/bench/cache --run $(BUILD)/bench/run --quiet && \
	echo "bench-lib: every cell of both kits at -j $(JOBS) in $$(( $$(date +%s) - start )) s wall"

# per-cell figures and histograms from the last signoff runs; RUN names the run in the reports
# the plots need Debian's matplotlib, which only the system python3 sees
REPORTS ?= reports
RUN ?= the last local signoff run
PLOT_PYTHON ?= /usr/bin/python3
reports:
	python3 reports/release1.py --kit sky130 --signoff $(BUILD)/signoff/sky130_hd --corner $(SKY130_CORNER) \
	  --summaries lib/sky130/$(SKY130_CORNER) --run "signoff/sky130_hd.toml, $(RUN)" --out $(REPORTS)/release1_sky130.md
	$(PLOT_PYTHON) reports/histograms.py --kit sky130 --run "signoff/sky130_hd.toml and signoff/sky130_hd_extracted.toml, $(RUN)" \
	  --column plain $(BUILD)/signoff/sky130_hd/models/reference.$(SKY130_CORNER).csv \
	  --column extracted $(BUILD)/signoff/sky130_hd_extracted/models/reference.$(SKY130_CORNER).csv \
	  --out $(REPORTS)/histograms_sky130.md
	python3 reports/release1.py --kit sg13g2 --signoff $(BUILD)/signoff/sg13g2 --corner $(SG13G2_CORNER) \
	  --summaries lib/sg13g2/$(SG13G2_CORNER) --run "signoff/sg13g2.toml, $(RUN)" --out $(REPORTS)/release1_sg13g2.md
	$(PLOT_PYTHON) reports/histograms.py --kit sg13g2 --run "signoff/sg13g2.toml, $(RUN)" \
	  --column plain $(BUILD)/signoff/sg13g2/models/reference.$(SG13G2_CORNER).csv \
	  --out $(REPORTS)/histograms_sg13g2.md

pending: build
	$(IDELCALC) pending signoff/pending

# build step of the nor4_2 fault: a fresh build of the patched sources, nor4_2 again, and the sky130
# library merged with that nor4_2 in place of the committed one; it writes under build/ only
FAULT_CELLS := $(BUILD)/fault/cells/sky130/$(SKY130_CORNER)
fault-nor4_2:
	rm -rf $(BUILD)/fault
	cmake -S . -B $(BUILD)/fault/cmake -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/fault/cmake -j $(JOBS) --target idelcalc
	$(BUILD)/fault/cmake/idelcalc characterise --kit kits/sky130.toml --corner $(SKY130_CORNER) -j $(JOBS) \
	  --cell sky130_fd_sc_hd__nor4_2 --out $(FAULT_CELLS) --cache $(BUILD)/fault/cache --run $(BUILD)/fault/run
	$(BUILD)/fault/cmake/idelcalc merge --out $(SKY130_LIB) $(FAULT_CELLS)/sky130_fd_sc_hd__nor4_2.lib \
	  $$(test -f $(FAULT_CELLS)/sky130_fd_sc_hd__nor4_2.variation.toml && echo $(FAULT_CELLS)/sky130_fd_sc_hd__nor4_2.variation.toml) \
	  $(filter-out %/sky130_fd_sc_hd__nor4_2.lib %/sky130_fd_sc_hd__nor4_2.variation.toml,$(wildcard lib/sky130/$(SKY130_CORNER)/*.lib \
	  lib/sky130/$(SKY130_CORNER)/*.variation.toml))

clean:
	rm -rf $(BUILD)

# every arc of both kits at every kit grid point, through delvto, with the gate-source route at the five
# named points: the committed variation files beside the cell files, and the kit reports
SENSITIVITY_COMMIT = $$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain -- src kits decks)" || echo ', with uncommitted changes')
.PHONY: sensitivity sensitivity-ci
sensitivity: build
	status=0; start=$$(date +%s); \
	$(IDELCALC) sensitivity --kit kits/sky130.toml --corner $(SKY130_CORNER) --points grid --gate-source -j $(JOBS) \
	  --out lib/sky130/$(SKY130_CORNER) --results $(BUILD)/sensitivity/sky130 --report reports/release2_sky130.md \
	  --commit "$(SENSITIVITY_COMMIT)" --cache $(CACHE) --run $(BUILD)/run/sensitivity --quiet || status=1; \
	$(IDELCALC) sensitivity --kit kits/sg13g2.toml --corner $(SG13G2_CORNER) --points grid --gate-source -j $(JOBS) \
	  --out lib/sg13g2/$(SG13G2_CORNER) --results $(BUILD)/sensitivity/sg13g2 --report reports/release2_sg13g2.md \
	  --full-mismatch $(FULL_MISMATCH_FIGURES) \
	  --commit "$(SENSITIVITY_COMMIT)" --cache $(CACHE) --run $(BUILD)/run/sensitivity --quiet || status=1; \
	echo "sensitivity: both kits at -j $(JOBS) in $$(( $$(date +%s) - start )) s wall"; \
	$(MAKE) merge && exit $$status

# a Monte Carlo of sg13g2's full mismatch model on a fixed list of arc edges beside the written sigma of
# the merged library; the figures are the last section of the sg13g2 sensitivity report. sky130 draws its
# threshold alone, and a sky130 deck of many kit devices loads too slowly for it
FULL_MISMATCH_ARCS := sg13g2_buf_8:A:rise 'sg13g2_a21oi_1:A1:fall:A2&!B1' sg13g2_nor3_1:A:fall
FULL_MISMATCH_FIGURES := reports/full_mismatch_sg13g2.md
.PHONY: full-mismatch
full-mismatch: build
	$(MAKE) merge
	$(IDELCALC) full-mismatch --kit kits/sg13g2.toml --corner $(SG13G2_CORNER) --library $(SG13G2_LIB) \
	  $(foreach arc,$(FULL_MISMATCH_ARCS),--arc $(arc)) --figures $(FULL_MISMATCH_FIGURES) \
	  --report reports/release2_sg13g2.md --commit "$(SENSITIVITY_COMMIT)" -j $(JOBS) --cache $(CACHE) \
	  --run $(BUILD)/run/full-mismatch --quiet

# the five named points and the unseen point of a fixed list of arcs that covers every cell of the CI
# sample, read back from the merged libraries' variation tables; nor4_2's A and D arcs both run, so
# that exchanged arcs show
SENSITIVITY_CI_SKY130 := sky130_fd_sc_hd__inv_8:A sky130_fd_sc_hd__nor4_2:A sky130_fd_sc_hd__nor4_2:D
SENSITIVITY_CI_SG13G2 := sg13g2_nor3_1:A sg13g2_buf_8:A
sensitivity-ci: build
	$(MAKE) merge
	status=0; \
	$(IDELCALC) sensitivity --kit kits/sky130.toml --corner $(SKY130_CORNER) --points named --library $(SKY130_LIB) \
	  $(foreach arc,$(SENSITIVITY_CI_SKY130),--cell $(firstword $(subst :, ,$(arc))) --arc $(arc)) \
	  -j $(JOBS) --cache $(CACHE) --run $(BUILD)/run/sensitivity --quiet || status=1; \
	$(IDELCALC) sensitivity --kit kits/sg13g2.toml --corner $(SG13G2_CORNER) --points named --library $(SG13G2_LIB) \
	  $(foreach arc,$(SENSITIVITY_CI_SG13G2),--cell $(firstword $(subst :, ,$(arc))) --arc $(arc)) \
	  -j $(JOBS) --cache $(CACHE) --run $(BUILD)/run/sensitivity --quiet || status=1; \
	exit $$status

# a fixed set of sensitivity decks from an empty cache of its own: both edges of sky130 inv_8 A and
# nor4_2 A and of sg13g2 buf_8 A and nor3_1 A at the five named points and the unseen point, then
# ngspice's counts summed over the arc decks' cache entries; a benchmark, not a test, so the
# read-back against the merged libraries may miss without failing it
BENCH_SENSITIVITY := $(BUILD)/bench-sensitivity
BENCH_SENSITIVITY_SKY130 := sky130_fd_sc_hd__inv_8:A sky130_fd_sc_hd__nor4_2:A
BENCH_SENSITIVITY_SG13G2 := sg13g2_buf_8:A sg13g2_nor3_1:A
.PHONY: bench-sensitivity
bench-sensitivity: build
	$(MAKE) merge
	rm -rf $(BENCH_SENSITIVITY)
	@for kit in sky130 sg13g2; do \
	  if [ $$kit = sky130 ]; then corner=$(SKY130_CORNER); library=$(SKY130_LIB); arcs="$(BENCH_SENSITIVITY_SKY130)"; \
	  else corner=$(SG13G2_CORNER); library=$(SG13G2_LIB); arcs="$(BENCH_SENSITIVITY_SG13G2)"; fi; \
	  selection=; for arc in $$arcs; do selection="$$selection --cell $${arc%%:*} --arc $$arc"; done; \
	  out=$$($(IDELCALC) sensitivity --kit kits/$$kit.toml --corner $$corner --points named --library $$library $$selection \
	    -j $(JOBS) --cache $(BENCH_SENSITIVITY)/cache --run $(BENCH_SENSITIVITY)/run --quiet); \
	  echo "$$out" | grep -e "^sensitivity $$kit " -e '^read-back: '; \
	  echo "$$out" | grep -q "^sensitivity $$kit: 0 arc edges failed" || { echo "bench-sensitivity: an arc edge of $$kit failed"; exit 1; }; \
	done
	@awk 'FNR == 1 { arc = 0 } \
	  /^Circuit: .* output (rise|fall) at / { arc = 1; decks++ } \
	  arc && /^@tran [0-9]/ { transients++ } \
	  arc && /^Transient timepoints =/ { points += $$NF } \
	  arc && /^Accepted timepoints =/ { accepted += $$NF } \
	  arc && /^Rejected timepoints =/ { rejected += $$NF } \
	  arc && /^Transient iterations =/ { iterations += $$NF } \
	  arc && /^Total elapsed time/ { seconds += $$NF } \
	  END { if (!transients) { print "bench-sensitivity: no arc deck in the cache"; exit 1 } \
	    printf "bench-sensitivity: %d arc decks (a model load each), %d transients, %d timepoints (%d accepted, %d rejected), %d iterations, %.1f ngspice s\n", \
	      decks, transients, points, accepted, rejected, iterations, seconds; \
	    printf "bench-sensitivity: a transient takes %.0f timepoints, %.0f iterations and %.4f ngspice s\n", \
	      points / transients, iterations / transients, seconds / transients }' \
	  $(BENCH_SENSITIVITY)/cache/*/*.out

# the calculator's Liberty read and OpenSTA's read_liberty on the kit's sky130_fd_sc_hd library,
# five runs each, taken in turn
BENCH_LIBERTY ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
.PHONY: bench-liberty
bench-liberty: build
	@test -n "$(PDK_ROOT)" -o "$(origin BENCH_LIBERTY)" != file || \
	  { echo "bench-liberty: PDK_ROOT is not set; set it or give BENCH_LIBERTY"; exit 1; }
	@test -f $(BENCH_LIBERTY) || { echo "bench-liberty: $(BENCH_LIBERTY) is missing"; exit 1; }
	@for run in 1 2 3 4 5; do \
	  $(IDELCALC) delay $(BENCH_LIBERTY) --parse-only && \
	  LIBERTY=$(BENCH_LIBERTY) sta -no_init -no_splash -exit sta/read_liberty.tcl || exit 1; \
	done > $(BUILD)/bench_liberty.txt 2>&1 || { cat $(BUILD)/bench_liberty.txt; exit 1; }
	@cat $(BUILD)/bench_liberty.txt
	@idelcalc=$$(sed -n 's/^idelcalc: .* total \([0-9.]*\) ms$$/\1/p' $(BUILD)/bench_liberty.txt | sort -n | sed -n 3p); \
	opensta=$$(sed -n 's/^OpenSTA read_liberty: .*: \([0-9.]*\) ms$$/\1/p' $(BUILD)/bench_liberty.txt | sort -n | sed -n 3p); \
	test -n "$$idelcalc" && test -n "$$opensta" || { echo "bench-liberty: a timing line is missing"; exit 1; }; \
	echo "bench-liberty: medians of five runs, idelcalc read and tables $$idelcalc ms, OpenSTA read_liberty $$opensta ms"

# the adder and the 4-to-1 mux mapped onto each merged library by Yosys, then linked in OpenSTA
.PHONY: mapping
mapping:
	python3 synth/mapping.py --work $(BUILD)/mapping $(SKY130_LIB) $(SG13G2_LIB) $(EXTRACTED_LIB)

# every chain case in ngspice against the calculator on the plain merged libraries, written to
# reports/chains.md; fails on any case past the bound in the arc slew mode
CHAIN_CASES := $(wildcard tests/cases/chains/*.chain) \
  $(addprefix tests/cases/chains_spice/,sky130_short.chain sg13g2_short.chain two_stages.chain)
# the CI list: together these use every cell of the CI sample, sky130 inv_8 and nor4_2 (sky130_gates),
# sg13g2 buf_8 (sg13g2_buffers) and nor3_1 (sg13g2_gates)
CHAIN_CI_CASES := tests/cases/chains/sky130_gates.chain tests/cases/chains/sg13g2_buffers.chain \
  tests/cases/chains/sg13g2_gates.chain
.PHONY: chains chains-ci
chains: build
	$(MAKE) merge
	$(IDELCALC) chains $(SKY130_LIB) $(SG13G2_LIB) $(CHAIN_CASES) -j $(JOBS) --cache $(CACHE) --run $(BUILD)/run/chains --quiet \
	  --report reports/chains.md --commit "$$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain -- lib)" || echo ', with uncommitted changes under lib/')"

chains-ci: build
	$(MAKE) merge
	$(IDELCALC) chains $(SKY130_LIB) $(SG13G2_LIB) $(CHAIN_CI_CASES) -j $(JOBS) --cache $(CACHE) --run $(BUILD)/run/chains --quiet

# the command alone; a build folder that belongs to another checkout, as in a copy of the project made
# for a fault, is configured afresh
define command_build
	@if [ -f $(CMAKE_BUILD)/CMakeCache.txt ] && \
	  ! grep -qxF 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)' $(CMAKE_BUILD)/CMakeCache.txt; then \
	  echo "$@: $(CMAKE_BUILD) was configured for another checkout and is built afresh"; \
	  rm -rf $(CMAKE_BUILD); \
	fi
	cmake -S . -B $(CMAKE_BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(CMAKE_BUILD) -j $(JOBS) --target idelcalc
endef

# a threshold shift under each kit's delvto against the gate source and against each device kind's
# delvto_dc_ratio, at DC and on one arc's delay, on the cell of each kit's list with the fewest
# transistors; both kits run, and the target fails when either misses
.PHONY: shift-check
shift-check:
	$(command_build)
	status=0; \
	$(IDELCALC) shift-check --kit kits/sky130.toml --corner $(SKY130_CORNER) -j $(JOBS) --run $(BUILD)/run/shift --pending signoff/pending || status=1; \
	$(IDELCALC) shift-check --kit kits/sg13g2.toml --corner $(SG13G2_CORNER) -j $(JOBS) --run $(BUILD)/run/shift --pending signoff/pending || status=1; \
	exit $$status
# the device-sigma check on the devices of the CI sample cells, sky130 inv_8 and nor4_2 and sg13g2 nor3_1
# and buf_8; the fit takes every cell of each kit
SIGMA_KITS := --kit kits/sky130.toml --corner $(SKY130_CORNER) --kit kits/sg13g2.toml --corner $(SG13G2_CORNER)
SIGMA_CI_CELLS := sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__nor4_2 sg13g2_nor3_1 sg13g2_buf_8
.PHONY: device-sigma device-sigma-ci
device-sigma-ci:
	$(command_build)
	$(IDELCALC) device-sigma $(SIGMA_KITS) $(SIGMA_CI_CELLS:%=--cell %) -j $(JOBS) --cache $(CACHE) --quiet

# every cell of both kits, written to reports/device_sigma.md with the commit it was run at; each size is
# also drawn with SIGMA_LARGER devices at the check's seed and at a second seed, reported and not judged
SIGMA_LARGER := 1200
device-sigma: build
	$(IDELCALC) device-sigma $(SIGMA_KITS) -j $(JOBS) --cache $(CACHE) --quiet --larger-sample $(SIGMA_LARGER) \
	  --report reports/device_sigma.md \
	  --commit "$$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain -- src kits decks)" || echo ', with uncommitted changes')"

# OpenSTA's POCV sigma on one chain per kit against the calculator's stage sigmas, within 1 %; it
# needs variation tables in the merged libraries and fails on a stage without them. Both kits run, and
# the target fails when either misses
.PHONY: pocv-check
pocv-check: build
	$(MAKE) merge
	status=0; \
	$(IDELCALC) pocv-check $(SKY130_LIB) tests/cases/chains/sky130_gates.chain --run $(BUILD)/run/pocv || status=1; \
	$(IDELCALC) pocv-check $(SG13G2_LIB) tests/cases/chains/sg13g2_gates.chain --run $(BUILD)/run/pocv || status=1; \
	exit $$status

# each Liberty file of the committed corner folders read alone in OpenSTA, every warning and error a
# finding; signoff reads the figures that it prints, so the command line is not echoed
LIBERTY_READ ?= lib/sky130/*/*.lib lib/sg13g2/*/*.lib lib/sky130_extracted/*/*.lib
.PHONY: liberty-read
liberty-read:
	$(command_build)
	@$(IDELCALC) liberty-read --run $(BUILD)/run/liberty-read $(LIBERTY_READ)

# build step of the writer fault: idelcalc of the patched sources writes the committed sky130 nor4_2
# cell file again, from the simulation cache that make sample filled
.PHONY: fault-cell-file
fault-cell-file:
	$(command_build)
	$(IDELCALC) characterise --kit kits/sky130.toml --corner $(SKY130_CORNER) --cell sky130_fd_sc_hd__nor4_2 \
	  --out lib/sky130/$(SKY130_CORNER) -j $(JOBS) --quiet
