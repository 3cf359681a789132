.PHONY: all netlist layout signoff test clean

all: netlist layout

netlist:
	sh xschem/netlist.sh

layout:
	@if [ -f layout/build.sh ]; then sh layout/build.sh; else echo "layout: no layout script yet (pending row unbuilt:cell:osc_cell)"; fi

signoff: netlist layout
	signoff run signoff/array.toml

test:
	python3 -m pytest -q tests

clean:
	rm -rf build
