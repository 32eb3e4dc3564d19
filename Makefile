CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := lna_block lo_block quad_block

.PHONY: all test measure signoff blocks lock clean

all:
	signoff sim signoff/frontend.toml conversion --corner tt --at frf=5.25e9

test: measure signoff

measure:
	tclsh tests/all.tcl

signoff:
	tclsh scripts/signoff.tcl $(CONFIGS)

blocks:
	for bench in $(BLOCKS); do signoff sim signoff/frontend.toml $$bench --corner tt || exit 1; done

lock:
	signoff lock

clean:
	rm -rf build

.PHONY: layout

layout: build/layout/lna_core.gds

build/layout/lna_core.gds: layout/lna_core.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $< < /dev/null > build/layout/lna_core.log 2>&1
	test -s $@
