# Model: a tap's switching charge moved a whole period

Once the trunk shields brought the 16 tap crossings within about 1 ps of each other at slow, the model's rejection without mismatch fell from 38.649 to 38.519 dB although the array had only become more even (`signoff sim signoff/crosstap.toml model --corner slow --samples 0`, 2026-12-20). Replaying the parameters with every tap at one common delay gave 38.659 dB, and two groups 1.6 ps apart gave 38.599 or 38.651 dB depending on which group came first.

Cause: the model counted each transition's switching charge in the window that held its instant, and the windows start at the cells' mean switching instant. A tap that crossed a fraction of a picosecond before that instant put its charge into the previous period, a whole period early, so the figure followed the sub-picosecond order of the taps.

Fix: a transition's switching charge counts in the period of the edge that caused it (model/crosstap_fir_dac_model.sv, `carried`), while its current step still lands at its own instant. The same run reads 38.660 dB. `tests/test_model.py` puts one tap 1 ps either side of the mean instant and fails without the fix.
