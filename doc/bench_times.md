# Time of each bench

The figures below come from a `signoff run signoff/bulref.toml` on 2026-12-25, on commit e8fb9f2
(an 8-core machine, sign-off running 8 simulations at a time, outside CI). Each run's time is the
span between the first and the last file written in its own folder, which for one
single-threaded ngspice process is close to its CPU time, lengthened by the other seven runs
that shared the machine. The analog figures are with the extracted core and the other blocks as
schematics. The last column is the first run at tt (for a bench with mismatch rows, its first
sample).

| bench | runs | sum of run times, s | one run at tt, s |
|---|---:|---:|---:|
| tc | 51 | 4918 | 96.9 |
| trim | 33 | 1158 | 31.6 |
| startup | 24 | 465 | 18.5 |
| core_dc | 3 | 462 | 157.1 |
| model | 3 | 404 | 136.8 |
| late_vddd | 18 | 377 | 20.9 |
| untrimmed | 50 | 281 | 4.9 |
| brownout | 12 | 251 | 21.2 |
| short | 3 | 199 | 66.5 |
| stability | 12 | 123 | 9.6 |
| load | 6 | 77 | 12.2 |
| noise | 3 | 71 | 7.7 |
| psrr | 6 | 70 | 7.6 |
| core_loop | 3 | 59 | 12.2 |
| flow | 1 | 57 | 57.4 |
| logic | 1 | 10 | 9.6 |
| iq | 1 | 8 | 8.4 |
| reset | 1 | 0 | 0.0 |
| all | 231 | 8991 | |

The tc runs dominate: each takes its trim by operating points and then 14 checked operating
points over temperature, and the own row tc_trimmed_margin adds 30 samples at tt to the locked
row's 10 at each corner. The longest single runs are core_dc, whose operating points sweep the
core over temperature, and model, which takes 79 operating points of the whole circuit. The flow, logic and reset benches run once, with no analog
corner; the reset test takes under a second. The same run's spec check took 1144 s of wall time
and its three planted faults 278 s. `signoff run signoff/bulref_core.toml` takes under a minute.
