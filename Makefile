CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := lna_block lo_block quad_block
PACKAGES := tcl tcllib patch

.PHONY: all test deps measure signoff blocks lock clean

all: deps
	signoff sim signoff/frontend.toml conversion --corner tt --at frf=5.25e9

test: deps measure signoff

# debian packages, installed only where missing
deps:
	@missing=""; \
	for package in $(PACKAGES); do \
		dpkg-query -W -f '$${Status}' $$package 2>/dev/null | grep -q 'ok installed' || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then \
		echo "installing$$missing"; \
		apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends $$missing >/dev/null; \
	fi

measure: deps
	tclsh tests/all.tcl

signoff: deps
	tclsh scripts/signoff.tcl $(CONFIGS)

blocks:
	for bench in $(BLOCKS); do signoff sim signoff/frontend.toml $$bench --corner tt || exit 1; done

lock:
	signoff lock

clean:
	rm -rf build
