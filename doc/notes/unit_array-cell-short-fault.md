# Unit array: the cell-short fault and the CI's time

The planted fault tap11_cell_short (tests/faults/tap11_cell_short.patch) lands both switch gates of the first tap-11 cell in row 4, the lower of its two rows, on the vss shield between the first two tracks, so tap 11, the heaviest odd tap, switches six units where set A asks for seven. The model sees it through its block runs as a tap that carries 6/7 of its current. The ideal rejection of the weights with tap 11 at six units is 33.74 dB, worst of the scored grid (crosstap.grid.taps_grid_rejection_db, 2026-12-20), against 38.87 dB with seven, so the model's rejection at slow without mismatch should read near 33.5 dB, well below the 38 dB of rejection_nominal. The fault has not been run on set A.

With the first weights the same fault sat on tap 7, which then had eight cells. Tap 7 read 217.9 uA instead of about 249 uA, and the model's rejection at slow fell to 33.0 dB (`signoff sim signoff/crosstap.toml model --corner slow --samples 0` on a copy with the patch applied, 2026-12-20).

## First cut: a dummy in place of the cell

The first patch drew a dummy cell in place of that cell. The lowest core row's bias lines leave the core through a via on the first cell's metal 1 rails, and the dummy's gate pads, tied to vss, lie under that via, so the extraction shorted vbn and vbc to vss and signoff refused the netlist. The fault run then gave no value at all, which is no catch (whole CI run of commit 9cd2b57, 2026-12-20 13:21 UTC). Tying the cell's gates to a shield leaves every rail as drawn.

## Aimed at the nominal run

In the whole CI run of commit c049f52 (2026-12-20 13:59 UTC) the fault was aimed at the specification's rejection row. It was caught: none of the 40 samples at slow reached 38 dB (32.71 to 33.25 dB). A fault reruns its row two samples at a time, though, so the rerun took 1439 s, and the CI 2844 s of wall time against the 30 minutes that CI aims at, with 204 core-minutes of CPU.

The fault now fails the own row rejection_nominal, the model's rejection at slow without mismatch (38 dB or more), which one model run answers. The rejection row itself still runs its 40 samples in every CI run.
