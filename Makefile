CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := lna_block lo_block quad_block
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
PICTURES := doc/mixer_quad.png $(if $(wildcard layout/lna_core.tcl build/layout/lna_core.gds),doc/lna_core.png)

.PHONY: all test measure signoff blocks layout pictures lock clean

all:
	signoff sim signoff/frontend.toml conversion --corner tt --at frf=5.25e9

test: measure signoff

measure:
	tclsh tests/all.tcl

signoff: layout
	tclsh scripts/signoff.tcl $(CONFIGS)

blocks:
	for bench in $(BLOCKS); do signoff sim signoff/frontend.toml $$bench --corner tt || exit 1; done

layout: build/layout/mixer_quad.gds

# magic also leaves build/layout/mixer_quad.mag
build/layout/mixer_quad.gds: layout/mixer_quad.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/mixer_quad.magic.log 2>&1 || (tail -20 build/mixer_quad.magic.log; exit 1)
	test -s $@ || (tail -20 build/mixer_quad.magic.log; exit 1)

pictures: $(PICTURES)

doc/%.png: build/layout/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

lock:
	signoff lock

clean:
	rm -rf build
