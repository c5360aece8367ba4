SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c

export CARGO_TARGET_DIR := build/target

KILN := $(CARGO_TARGET_DIR)/release/kiln
LIBRARIES := hdll hd
SIGNOFF_RUNS := $(LIBRARIES:%=signoff-%)

.PHONY: all build run liberty liberty-hdll liberty-hd inversion inversion-hdll inversion-hd test untimed mapping misses signoff $(SIGNOFF_RUNS) reports pending full full-hdll full-hd clean

all: build

build:
	cargo build --release

run: build
	$(KILN) run configs/hdll.toml

# the two libraries run side by side, so that the long tt chain of one overlaps the other
liberty: build
	$(MAKE) --no-print-directory -j2 liberty-hdll liberty-hd

liberty-hdll liberty-hd: liberty-%:
	$(KILN) run configs/$*.toml

test: build
	cargo test --release
	$(MAKE) --no-print-directory liberty
	$(MAKE) --no-print-directory inversion
	$(MAKE) --no-print-directory misses
	$(MAKE) --no-print-directory untimed
	$(MAKE) --no-print-directory mapping
	$(MAKE) --no-print-directory three-state
	$(MAKE) --no-print-directory fit-check
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory reports
	$(MAKE) --no-print-directory pending

# the temperature inversion study of both CI samples, with its reports; it takes the fit nodes
# from the cache that make liberty filled
inversion: build
	$(MAKE) --no-print-directory -j2 inversion-hdll inversion-hd

inversion-hdll inversion-hd: inversion-%:
	$(KILN) inversion configs/$*.toml

# every miss of the written libraries must stand in signoff/pending
misses: build
	$(KILN) misses configs/hdll.toml --pending signoff/pending
	$(KILN) misses configs/hd.toml --pending signoff/pending

# every cell of every written library must hold a timing group, because STA finds no path through
# a cell without one and says nothing
untimed: build
	$(KILN) untimed build/liberty/*.lib

# every written library must map with abc, or stand in signoff/pending as kiln:mapping:FILE, and
# every such row must name a written library; a library with a cell that has no timing group fails
# either way
mapping: build
	yosys/map.sh --pending signoff/pending build/liberty/*.lib

reports: build
	$(KILN) compare configs/hdll.toml --signoff build/signoff/hdll-ci
	$(KILN) compare configs/hd.toml --signoff build/signoff/hd-ci

signoff: $(SIGNOFF_RUNS)

# signoff exits 0 on OPEN as well as PASS, and on PARTIAL, so the verdict line is checked too
$(SIGNOFF_RUNS): signoff-%:
	mkdir -p build/logs
	signoff run signoff/$*.toml | tee build/logs/signoff-$*.log
	tail -n 1 build/logs/signoff-$*.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

# The release set outside CI: every cell of configs/full at both direct corners and the four fitted
# ones, each fitted corner held out, judged by signoff with -D set=full, with its kit, fit and
# inversion reports in reports/full.
full: build
	$(MAKE) --no-print-directory -j2 full-hdll full-hd
	$(MAKE) --no-print-directory untimed
	$(MAKE) --no-print-directory mapping
	for library in $(LIBRARIES); do \
	    mkdir -p build/logs; \
	    signoff run signoff/$$library.toml -D set=full | tee build/logs/signoff-$$library-full.log; \
	    tail -n 1 build/logs/signoff-$$library-full.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'; \
	    $(KILN) compare configs/full/$$library.toml --signoff build/signoff/$$library-full --reports reports/full; \
	    $(KILN) fit-check configs/full/$$library.toml --pending signoff/pending --reports reports/full; \
	    $(KILN) inversion configs/full/$$library.toml --reports reports/full; \
	done

full-hdll full-hd: full-%:
	$(KILN) run configs/full/$*.toml
	$(KILN) misses configs/full/$*.toml --pending signoff/pending

# ebufn_2 in every written library of the CI sample (hdll) against direct runs: its tables, its
# disable arcs and the capacitance of Z
.PHONY: three-state
three-state: build
	$(KILN) three-state configs/hdll.toml

# every fitted corner that a configuration holds out against direct runs at points the fit never used
.PHONY: fit-check
fit-check: build
	$(KILN) fit-check configs/hdll.toml --pending signoff/pending
	$(KILN) fit-check configs/hd.toml --pending signoff/pending

pending:
	@echo
	@echo "Pending (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
