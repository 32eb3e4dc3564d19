CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := lna_block lo_block quad_block
CROSSINGS := op lna_block lo_block quad_block match stability

.PHONY: all test measure signoff blocks crossings lock clean

all:
	signoff sim signoff/frontend.toml conversion --corner tt --at frf=5.25e9

test: measure signoff

measure:
	tclsh tests/all.tcl

signoff:
	tclsh scripts/signoff.tcl $(CONFIGS)

blocks:
	for bench in $(BLOCKS); do signoff sim signoff/frontend.toml $$bench --corner tt || exit 1; done

# every bench runs at every crossing, failures too, and the log keeps them all
crossings:
	mkdir -p build
	rm -f build/crossings.log
	status=0; for bench in $(CROSSINGS); do signoff sim bench/crossings.toml $$bench >> build/crossings.log 2>&1 || status=1; done; cat build/crossings.log; exit $$status

lock:
	signoff lock

clean:
	rm -rf build
