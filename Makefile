CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := lna_block lo_block quad_block
CROSSINGS := op lna_block lo_block quad_block match stability
PACKAGES := tcl tcllib patch
CELLS := lna_core mixer_quad
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: all test deps measure signoff blocks crossings layout pictures lock clean

all: deps layout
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

signoff: deps layout
	tclsh scripts/signoff.tcl $(CONFIGS)

blocks:
	for bench in $(BLOCKS); do signoff sim signoff/frontend.toml $$bench --corner tt || exit 1; done

layout: $(CELLS:%=build/layout/%.gds)

# magic also leaves build/layout/CELL.mag
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/$*.magic.log 2>&1 || (tail -20 build/$*.magic.log; exit 1)
	test -s $@ || (tail -20 build/$*.magic.log; exit 1)

pictures: $(CELLS:%=doc/%.png)

doc/%.png: build/layout/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# every bench runs at every crossing and sign-off corner, failures too, and the logs keep them all
crossings: deps layout
	mkdir -p build
	rm -f build/crossings.log build/crossings_signoff.log
	status=0; \
	for bench in $(CROSSINGS); do signoff sim bench/crossings.toml $$bench >> build/crossings.log 2>&1 || status=1; done; \
	for bench in $(CROSSINGS); do signoff sim signoff/frontend.toml $$bench >> build/crossings_signoff.log 2>&1 || status=1; done; \
	cat build/crossings.log build/crossings_signoff.log; \
	tclsh scripts/crossings.tcl -doc doc/crossings.rst -benches "$(CROSSINGS)" \
		build/crossings.log bench/crossings.toml build/crossings_signoff.log signoff/frontend.toml || status=1; \
	exit $$status

lock:
	signoff lock

clean:
	rm -rf build

