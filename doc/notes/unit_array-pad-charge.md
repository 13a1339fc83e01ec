# Unit array: gate pads made taps 2 and 13 cross late

Taps with fewer than 8 cells carry gate-only switch pairs (crosstap_switch_pad), so that every latch drives the gates of 8 pairs. The first pad was a full switch pair (w=2 l=0.15) with source and drain on vss. Its channel forms at about 0.6 V of gate, while a working switch's source sits near 0.7 V on the common node, so up to the dp/dn crossing (about 1.5 V at slow) a pad holds roughly twice the charge of a working switch. Taps 2 and 13 carry 7 pads each, and their lines crossed later than those of taps 6 to 9, which carry none.

The tap_timing bench measured it, on the first extracted array of 2026-12-20 (Magic, parasitics "c", drawn with full-width pads) at slow:

- With mismatch (`signoff sim signoff/crosstap.toml tap_timing --corner slow --samples 30`, stopped after 11 samples), skew_ps read 8.26 to 10.57 ps against the 10 ps row, and 2 of the 11 samples failed. Tap 2 crossed 0.5 to 9.1 ps after tap 7 in these samples, 6.2 ps on average over rising and falling data.
- Without mismatch, skew_ps was 7.30 ps, with taps 2 and 13 at 303.8 ps and taps 7 and 8 at 296.8 ps from the falling edge at the clk pin.

## Fix

We halved the pad's width to w=1 l=0.15, and left source and drain on vss so that the pad injects nothing into vbn or vbc. Each pad then holds about the charge of a working switch up to the crossing. The layout must be drawn again with the new pad before the extracted array shows it.

| Attempt | Pad | Corner | skew_ps, no mismatch | Tap 2 less tap 7 (ps) |
|---|---|---|---|---|
| First cut | w=2, S/D on vss | slow | 7.30 | 7.0 |
| First cut | w=2, S/D on vss | fast | 5.65 | 5.5 |
| 1 | w=1, S/D on vss | slow | 1.27 | 0.0 |
| 1 | w=1, S/D on vss | fast | 0.62 | 0.3 |

These four runs used the extracted netlist of the same date with the 128 pad devices edited to the new width (junction areas scaled with it), and ran benches/tap_timing.py by hand with signoff's ngspice start-up file and the nominal slow and fast headers. They are extracted figures, but with the pad edited in the netlist rather than drawn. What is left of the skew comes from the routing of the tap lines and from taps 0 and 15, which the row does not count. With the same edited netlist and 17 mismatch seeds at slow (the sample headers of signoff with seeds 1 to 17, run by hand), skew_ps read 4.02 to 6.94 ps.

The array drawn after the change (GDS of 2026-12-20 09:04) carries w=1 pads. On its extraction the bench reads 0.85 ps of skew at tt without mismatch, and 3.90 to 7.19 ps (mean 5.32 ps) in 30 samples at slow (`signoff sim signoff/crosstap.toml tap_timing --corner slow --samples 30`), so the tap_skew row is met after the first attempt.

The schematic showed the same effect with less size: 4.34 ps of skew at slow without mismatch with the w=2 pad (`signoff sim signoff/crosstap.toml tap_timing --corner slow`, schematic, 2026-12-20).
