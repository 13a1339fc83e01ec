# Unit array layout: dummy ring against the schematic

The schematic first wrote each of the 36 dummies as a crosstap_unit_cell with its seven ports on vss, which leaves the cell's mid and common nodes inside, joined only to the dummy's own devices. The drawn dummies tie every terminal to vss. lvs reported 280 device groups in the layout against 388 in the schematic and 136 unmatched mid and common nets (`signoff run signoff/unit_array.toml --only lvs`, 2026-12-20).

The dummies are now crosstap_dummy_cell, the same four devices with every terminal on vss, and lvs matches. The dummy's metal 1 was first one 6.8 x 5 um plate, which Magic counts as wide metal (met1.3a, 0.28 um to anything attached). It is now narrow straps from the gate contacts and strips to the vss rail.
