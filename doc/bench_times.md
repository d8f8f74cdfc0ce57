# Time of each bench

The figures below come from the `signoff run signoff/bulref.toml` inside the CI run of
2026-12-26 on commit 7620c61 (`.ci/run` on a clean clone, an 8-core machine, sign-off running 8
simulations at a time). Each run's time is the span between the first and the last file written
in its own folder, which for one single-threaded ngspice process is close to its CPU time,
lengthened by the other seven runs that shared the machine. The analog figures are with the
extracted core and the other blocks as schematics. The last column is the first run at tt (for a
bench with mismatch rows, its first sample). The middle columns compare the sum with the sign-off
run of 2026-12-25 on commit e8fb9f2, before the settled benches started Newton from the seed of
`benches/nodeset.inc`.

| bench | runs | sum of run times, s | sum on e8fb9f2, s | one run at tt, s |
|---|---:|---:|---:|---:|
| trim | 33 | 1398 | 1158 | 30.8 |
| brownout | 30 | 662 | 251 | 17.0 |
| late_vddd | 18 | 567 | 377 | 31.2 |
| startup | 24 | 448 | 465 | 18.3 |
| tc | 51 | 398 | 4918 | 8.7 |
| short | 3 | 151 | 199 | 52.0 |
| model | 3 | 121 | 404 | 40.9 |
| flow | 1 | 54 | 57 | 53.6 |
| untrimmed | 50 | 51 | 281 | 0.9 |
| iq | 3 | 30 | 8 | 9.9 |
| load | 6 | 30 | 77 | 4.8 |
| core_dc | 3 | 27 | 462 | 8.3 |
| stability | 12 | 18 | 123 | 1.3 |
| logic | 1 | 8 | 10 | 8.2 |
| psrr | 6 | 7 | 70 | 1.1 |
| core_loop | 3 | 7 | 59 | 2.0 |
| noise | 3 | 6 | 71 | 1.3 |
| reset | 1 | 0 | 0 | 0.0 |
| all | 251 | 3983 | 8991 | |

The settled benches (tc, model, core_dc, untrimmed, psrr, load, stability, core_loop, noise) now
converge by Newton from the seed and take a tenth of their former time. The transient benches with
the trim register under d_cosim (trim, brownout, late_vddd, startup) now take most of the run.
brownout has 30 runs against 12, because its rows cover codes 0 and 63 at both shallow dips and
the recovery row adds 12 runs with 100 uA of load, and iq runs at every corner for the stretch row
`supply_current_corners`. The same run's spec check took 517 s of wall time and its three planted
faults 81 s. `signoff run signoff/bulref_core.toml` took under a minute. The whole `.ci/run` took 629 s.
