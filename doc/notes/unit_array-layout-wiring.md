# Unit array layout: wiring capacitance of the outputs and tap lines

The first drawing ran outp and outn in metal 2 0.64 um apart over the switches, the four bias and output trunks side by side in metal 3, and each tap's dp and dn tracks next to each other. Its extraction (`signoff run signoff/unit_array.toml --only pex`, 2026-12-20) gave 137 fF on each output, of which 49 fF lay between outp and outn, and 79 fF on each tap line, of which 34 fF lay between dp and dn of the same tap. Both couplings count twice, because the two nets of each pair swing apart. The tap lines also coupled 5 fF each to outp, which puts a copy of four taps' bit streams on one output only.

The second drawing placed outn below the switches and outp above them, each drain reaching its rail through a mirrored via, and a vss line 0.9 um beyond each rail. The tracks run dp of the row's taps then their dn, with a vss shield between neighbours, and the tap-line trunks are spread in metal 4 across the whole array. The bias trunks moved to the left side. With vbn beside outp and vbc beside outn, a full-scale step had left 0.102 LSB on the outputs one period later in array_settle at slow. With the trunks apart it is 0.031 LSB. Moving the output rails to metal 3 was tried and gave 135 and 143 fF, so they stay in metal 2.

The present drawing keeps that plan and cuts the outputs' own wiring, as described below.

| Extraction, fF | First drawing | Second drawing | Now |
|---|---|---|---|
| outp, outn | 137, 138 | 122.5, 124.7 | 88.6, 90.4 |
| between outp and outn | 49 | 15.2 | 15.9 |
| tap line | 62 to 80 | 62.4 to 64.6 | 61.9 to 64.1 |
| between dp and dn of one tap | 34 | 2.4 to 5.2 | 2.4 to 5.2 |
| from a tap line to outp | up to 4.8 | up to 1.1 | up to 0.7 |

The second and present columns come from the extracted netlists of `signoff run signoff/unit_array.toml` on 2026-12-20, each figure the sum of every capacitor on the net.

## Output rails and switch contacts

In the second drawing each output held about 65 fF to vss, 24 to 34 fF to the cells' common nodes and 15 fF to the other output. Magic's SKY130 extraction gives metal 2 14 aF/um2 of area but 32.6 aF/um on each edge, and the edge term lies between 32 and 36 aF/um on every metal from 1 to 5. A narrow rail therefore costs about 67 aF/um on any metal, so only its length and its neighbours matter, which is also why the metal 3 rails were no better. Most of the coupling to the common nodes sat inside the switches, whose drain and source strips carried metal 1 over their whole 2 um, 0.21 um apart.

Each attempt below was built with `make layout` and extracted with `signoff extract signoff/unit_array.toml` on 2026-12-20, in a copy of the project. Changes accumulate from the row named in the first column.

| Attempt | outp, outn (fF) | Result |
|---|---|---|
| Second drawing | 122.5, 124.7 | |
| 1. Output rails 0.14 um wide instead of 0.3 um | 116.7, 118.1 | Kept |
| 2. From the second drawing, rails 0.45 um nearer the switches (outp at 9.45 um, outn at 6.55 um), 0.3 um wide | 117.3, 117.8 | outp to outn rose from 15.2 to 18.3 fF. Kept in 5. |
| 3. 1 with the switch metal 1 over the middle 40% of each strip, and the drain vias at the gate's centre | 109.5, 111.9 | |
| 4. 3 with the metal 1 over 20% | 106.1, 108.8 | Kept |
| 5. 4 and 2 | 100.2, 102.2 | outp to outn 17.3 fF. Kept. |
| 6. 5 with the output trunks 0.3 um wide instead of 0.5 um | 99.5, 101.6 | 0.7 fF, not kept |
| 7. 5 with the output trunks over the right dummy column, 3 and 6 um from the core | 96.2, 98.7 | dn15 to outp rose from 0.2 to 3.4 fF, and 2.6 fF with the trunks 4.4 um in. With the tap-line trunks packed 4 um tighter to make room, dp7 and dp8 rose to 69.7 fF and dp0 took 5.4 fF from vbc. Not kept. |
| 8. 5 with the rail stubs out to the trunks also 0.14 um wide | 99.0, 100.6 | Kept. array_settle at slow 2.248 ns (`signoff run signoff/unit_array.toml`, 2026-12-20). |
| 9. 8 with the outn trunk 3 um farther from outp | 99.8, 101.3 | outp to outn fell from 17.0 to 15.2 fF, at 3 um more width. Not kept. |
| 10. 8 with the switches and rails 0.6 um lower and the tracks 0.3 um higher | 96.8, 100.4 | outn took 3.4 fF from vbn and vbc. Not kept. |
| 11. 8 with the switch diffusion contacts over the middle 40% of each strip | 90.2, 92.0 | Kept. Over 20%, with one contact a strip, 87.4 and 89.2 fF. |
| 12. 11 with each side trunk running only from the first core row's stub to the last row's | 88.6, 90.4 | Kept |

The vss lines beside the rails were also dropped once, to measure them. That cut the outputs' vss part by 10 to 13 fF, but put 11 fF from outp onto the first dp track of each row and 4.8 fF from outn onto vbn and vbc. The lines stay, 1.43 um from the rails' edges now, because the first shields the tracks, and the one below outn keeps both outputs alike.

The present drawing is attempt 12. `signoff run signoff/unit_array.toml` on 2026-12-20 gives SIGNOFF PASS with the planted gate contact caught by lvs, 88.6 fF on outp and 90.4 fF on outn, and 2.233 ns of settling at slow, against 2.283 ns for the second drawing. At ss, 1.62 V and 125 C, where the second drawing read 2.486 ns, `signoff sim benches/crossed/crossed.toml array_settle --corner ss_hot_low` on 2026-12-20 reads 2.430 ns. Of each output's wiring, 51 fF goes to vss, 10 fF (outp) and 17 fF (outn) to the common nodes, and 16 fF to the other output. outp takes 12 fF from the tap lines and outn 6 fF, because the outp rail crosses the gate columns. The devices' 109 fF at slow still bring each output to about 200 fF against the plan's 150 fF.

The extraction holds capacitance only, so it does not see the longer path through the switch's diffusion to the shorter contact rows. That resistance lies in series with a switch whose current the source and cascode set, and by the diffusion's sheet resistance it moves the common node by about a millivolt (an estimate, not simulated).

## Ground mesh

The ground mesh (see the ground note) puts metal 3 straps under every metal 4 trunk and a wide metal 4 bus beside the output trunks. Each attempt below was built from the set A placement and extracted with Magic in the same way as `signoff run signoff/unit_array.toml` does (`extract all`, `ext2spice cthresh 0` on the flattened GDS), on 2026-12-20, in a copy of the project. The first row's outputs match the drawing before the mesh, and its tap lines carry about 2 fF less, with 7 gate columns on each line instead of 8.

| Attempt | outp, outn (fF) | Tap lines (fF) | Result |
|---|---|---|---|
| Set A placement, no mesh | 88.6, 90.4 | 60.0 to 61.8 | Ground drop 69 mV |
| 1. Mesh, straps from 0.1 um below the row's base, right bus 0.9 um beyond the outn trunk | 90.8, 97.3 | 62.2 to 65.3 | outn 6.9 fF up against outp's 2.2 fF, from the bus running beside its trunk over 150 um. `signoff run signoff/unit_array.toml` passed, with array_settle at slow 2.220 ns on the settle deck of that time. Not kept. |
| 2. 1 with the right bus 3 um beyond the outn trunk | 90.7, 93.0 | 62.2 to 65.3 | The top track of each row (dn9, dn13, dn14, dn15) took 3.5 fF, the others 2.2 to 2.6 fF |
| 3. 2 with the straps from 0.1 um above the base | 90.5, 92.8 | 61.9 to 64.7 | The top tracks 2.9 to 3.1 fF, the others 2.0 to 2.6 fF. Drop 0.285 mV against 0.277 mV, with the ports 8 um above the middle of the buses. Kept, with the ports moved to the middle. |

What the mesh adds to the outputs comes from the seven straps that pass under each output trunk, and is about the same on both. The four top tracks keep about 1 fF more than the others, from the next row's strap, which adds under 2% to those lines' load.

## Trunk shields

A vss shield now runs in metal 4 beside every tap-line trunk (see the note on taps 0 and 15 crossing late). In `signoff run signoff/unit_array.toml` on 2026-12-20 the shields added 2.2 and 2.1 fF to outp and outn (92.8 and 94.9 fF), mostly to vss, and about 7 fF to each tap line (69.2 to 71.2 fF). outp to outn stays at 15.9 fF. The tap lines now put 11.0 fF in all on outp and 5.1 fF on outn, against 11.8 and 6.0 fF before.
