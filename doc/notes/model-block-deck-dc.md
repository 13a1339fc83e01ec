# Model block deck: every dc point solved from scratch

The block deck's dc sweep of 21 selector states took about 58 s of the deck's 88 s at slow without mismatch. Run with the `.spiceinit` that signoff gives its benches (`ngbehavior=hsa`), every point of the sweep started dynamic gmin stepping, whatever the step: a sweep of the Iref source in 50 nA steps did so at each of its 5 points as well, while the same deck without that `.spiceinit` converged from the previous point at all but 4 of the 21. Raising the sweep's iteration limit (itl2 of 150 or 400) changed no count, so the plain attempt from the previous point fails at once and each point costs a whole operating point. The cause inside the simulator was not found. The plain attempt does converge from the previous point when its limit is raised far enough: on the bias block alone, swept in 1 nA steps of Iref with signoff's `.spiceinit`, `option itl1=500` left gmin stepping only at the first point, but each point then took about 250 iterations, against about 70 for gmin stepping with `option noopiter` and the same solutions (ngspice by hand, 2026-12-21). Without `ngbehavior=hsa` the same sweep needed gmin stepping at 2 of its 7 points.

Fix: the block deck sets `option noopiter`, which skips the plain Newton attempt that each operating point makes before gmin stepping. The solutions are those of gmin stepping in either case.

| Run (dc sweep alone, slow, no mismatch, signoff's `.spiceinit`) | Gmin steppings | Iterations | Analysis time (s) |
|---|---|---|---|
| as before | 21 | 3829 | 58.0 |
| `option noopiter` | 21 | 1708 | 26.5 |

Both are ngspice's `rusage all` of the dc sweep alone, cut from the block deck of `signoff sim signoff/crosstap.toml model --corner slow --samples 0` at commit ae30684 on 2026-12-21 (extracted array), run by hand with the bench's header and netlist while other runs shared the machine. The dc reads of the two agree in every written digit, and the whole model bench run at slow without mismatch printed the same figures with and without the option (the same command at commits ae30684 and 6ccbef5).

The same option also skips the plain attempt of the transient's and the noise analysis's operating points.
