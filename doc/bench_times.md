# Time of each bench

The figures below come from the `signoff run signoff/bulref.toml` of the CI run on a clean clone
on 2026-12-25 (commit c1258e4, an 8-core machine, sign-off running 8 simulations at a time). Each
run's time is the span between the first and the last file written in its own folder, which for
one single-threaded ngspice process is close to its CPU time, lengthened by the other seven runs
that shared the machine. All figures are with the extracted core and the other blocks as
schematics.

| bench | runs | sum of run times, s | one run at tt, s |
|---|---:|---:|---:|
| tc | 51 | 5651 | 106.0 |
| trim | 33 | 1683 | 50.2 |
| startup | 24 | 522 | 21.4 |
| core_dc | 3 | 511 | 165.0 |
| late_vddd | 18 | 439 | 23.3 |
| untrimmed | 50 | 325 | 5.8 |
| short | 3 | 250 | 84.6 |
| brownout | 12 | 244 | 21.1 |
| stability | 12 | 175 | 12.6 |
| load | 6 | 116 | 13.1 |
| noise | 3 | 83 | 11.1 |
| psrr | 6 | 78 | 12.6 |
| core_loop | 3 | 48 | 17.1 |
| iq | 1 | 11 | 10.7 |
| all | 225 | 10136 | |

The tc runs dominate: each takes its trim by operating points and then 14 checked operating
points over temperature, and the own row tc_trimmed_margin adds 30 samples at tt to the locked
row's 10 at each corner. `signoff run signoff/bulref_core.toml` took under a minute in the same
CI run. The whole CI run took 23 minutes of wall time (README).
