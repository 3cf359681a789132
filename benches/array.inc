* reference current of the array benches, the cell's iref
* Written by `python3 -m caslock schematic` from design/sizes.toml; do not edit by hand.
.param iref = 17.6u
