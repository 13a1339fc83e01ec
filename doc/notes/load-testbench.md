# Load: block testbench with the drawn array

The array_block testbench, which reads the loads beside the array, stopped at its first statement once signoff/crosstap.toml gave the unit array its layout key (2026-12-20, `signoff sim signoff/crosstap.toml array_block --corner slow`). ngspice reported `unknown subckt: crosstap_unit_cell`.

- Cause. signoff supplies each listed cell from the configuration, and a drawn cell from its extraction, which holds crosstap_unit_array alone. The testbench's eight single cells use crosstap_unit_cell, which only the schematic file defines.
- Fix. The testbench includes cells/crosstap_unit_array.spice itself. signoff drops the listed crosstap_unit_array from it and keeps crosstap_unit_cell.

The same run then failed in its headroom section, because the extraction labels the common node of tap 2 alone, and the testbench reads the common nodes of taps 2 to 13 by their schematic names (`xarray.xtap03_u0.common` and so on). Until the layout labels those nodes, the load figures are taken with `--schematic`. The settle testbench reads the same nodes and meets the same limit.
