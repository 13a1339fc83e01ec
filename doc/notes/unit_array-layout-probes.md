# Unit array layout: probes of the common nodes in the extracted array

The settle benches read the common node of the first cell of every tap as v(xdut.xarray.xtap02_u0.common). Once the array is extracted it is one flat subcircuit, and the node is xtap02_u0_common inside it. signoff renames such probes only for an extracted cell placed at the deck's top level, not for one inside xdut, so the first array_settle run at slow stopped with 'no such vector xdut.xarray.xtap02_u0.common' after 4.5 minutes (`signoff sim signoff/unit_array.toml array_settle --corner slow`, 2026-12-20).

The extraction also names a net after its schematic net only where that net is unique, which held for the single cells of the first weights' taps 2 and 13 but not for a cell among equals. The layout script therefore labels the common node of the first cell of each tap in the top cell as xtapNN_u0_common (Magic refuses '/' in a label, and moves a label to space unless the top cell has metal under it, so a small metal 1 patch sits under each).

The settle decks (benches/settle.sp, which both configurations run as settle and as array_settle, and benches/settle_slow_clock.sp) save both the flat names of the extraction and the schematic's names, so they run on the extracted array and with --schematic alike. The redrawn array labels the first cell of all 16 taps.
