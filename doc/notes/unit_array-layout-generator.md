# Unit array layout: switch placed off its gate by the kit's generator

The switches are drawn with `sky130::sky130_fd_pr__nfet_01v8_draw` and `botc 0`, so that their only gate contact is on top. The generator then centres the device's bounding box, not its gate, on the origin, which moved the diffusion 0.155 um down. In the first run of `layout/crosstap_unit_array.tcl` the switch poly came within 0.02 um of the cascode's drain diffusion, and Magic's full rules reported 436 errors (poly.4 and diff/tap.3) in every cell.

The script now reads back the centre of each generated gate (`select area nfet`, `select bbox`) and places every device by its gate. The same holds if the pad width is changed. Magic's full rules and the kit's KLayout deck report no error since (`signoff run signoff/unit_array.toml --only drc`, 2026-12-20).
