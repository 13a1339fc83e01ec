# Unit array layout: wiring capacitance of the outputs and tap lines

The first drawing ran outp and outn in metal 2 0.64 um apart over the switches, the four bias and output trunks side by side in metal 3, and each tap's dp and dn tracks next to each other. Its extraction (`signoff run signoff/unit_array.toml --only pex`, 2026-12-20) gave 137 fF on each output, of which 49 fF lay between outp and outn, and 79 fF on each tap line, of which 34 fF lay between dp and dn of the same tap. Both couplings count twice, because the two nets of each pair swing apart. The tap lines also coupled 5 fF each to outp, which puts a copy of four taps' bit streams on one output only.

The drawing now places outn below the switches and outp above them, each drain reaching its rail through a mirrored via, and a vss line 0.9 um beyond each rail. The tracks run dp of the row's taps then their dn, with a vss shield between neighbours, and the tap-line trunks are spread in metal 4 across the whole array. The bias trunks moved to the left side. With vbn beside outp and vbc beside outn, a full-scale step had left 0.102 LSB on the outputs one period later in array_settle at slow. With the trunks apart it is 0.031 LSB.

| Extraction, fF | First drawing | Now |
|---|---|---|
| outp, outn | 137, 138 | 122.5, 124.7 |
| between outp and outn | 49 | 15 |
| tap line | 62 to 80 | 62.4 to 64.6 |
| between dp and dn of one tap | 34 | 2.4 |
| from a tap line to outp | up to 4.8 | up to 1.1 |

Moving the output rails to metal 3 was tried and gave 135 and 143 fF, so they stay in metal 2. The outputs remain far above the plan's 150 fF for devices and wiring together. Settling at slow reads 2.283 ns against 2.5 ns (array_settle in `signoff run signoff/unit_array.toml`, 2026-12-20).
