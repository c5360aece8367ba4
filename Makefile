SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c

export CARGO_TARGET_DIR := build/target

KILN := $(CARGO_TARGET_DIR)/release/kiln
LIBRARIES := hdll hd
SIGNOFF_RUNS := $(LIBRARIES:%=signoff-%)

.PHONY: all build run liberty test signoff $(SIGNOFF_RUNS) pending clean

all: build

build:
	cargo build --release

run: build
	$(KILN) run configs/hdll.toml

liberty: build
	$(KILN) run configs/hdll.toml
	$(KILN) run configs/hd.toml

test: build
	cargo test --release
	$(MAKE) --no-print-directory liberty
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory pending

signoff: $(SIGNOFF_RUNS)

# signoff exits 0 on OPEN as well as PASS, and on PARTIAL, so the verdict line is checked too
$(SIGNOFF_RUNS): signoff-%:
	mkdir -p build/logs
	signoff run signoff/$*.toml | tee build/logs/signoff-$*.log
	tail -n 1 build/logs/signoff-$*.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

pending:
	@echo
	@echo "Pending (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
