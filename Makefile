.PHONY: all netlist layout signoff test clean

all: netlist layout

netlist:
	sh xschem/netlist.sh

layout:
	sh layout/build.sh

signoff: netlist layout
	OMP_NUM_THREADS=1 OMP_WAIT_POLICY=passive signoff run signoff/array.toml

test:
	python3 -m pytest -q tests

clean:
	rm -rf build
