# CPU time of each bench at one corner

Each bench was run alone at the typical corner with `signoff sim CONFIG BENCH --corner tt -j 1`,
three benches at a time on an 8-core Debian 13 machine (2026-12-25). CPU time is user
plus system time of the command and its simulator runs, as `/usr/bin/time` gave it; wall time is
the same command's elapsed time. All figures are of the schematic. A whole `signoff run` runs
each bench at all three corners.

| bench | configuration | CPU s | wall s | what one run at tt holds |
|---|---|---:|---:|---|
| trim | bulref | 221.4 | 221.1 | nominal and 10 mismatch samples, register under d_cosim |
| tc | bulref | 160.4 | 160.1 | nominal and 10 mismatch samples |
| startup | bulref | 139.4 | 138.8 | eight runs: two load capacitors and codes 0 and 63 at a 10 us ramp, and 1 and 10 us ramps at 50 pF, register under d_cosim |
| brownout | bulref | 34.5 | 34.1 | codes 0 and 63, register under d_cosim |
| late_vddd | bulref | 20.9 | 20.4 | two load capacitors |
| core_dc | bulref | 13.4 | 13.1 | one corner |
| untrimmed | bulref | 12.9 | 13.0 | nominal and 10 mismatch samples |
| stability | bulref | 8.8 | 8.4 | two load capacitors, two loads |
| core_startup | bulref_core | 7.6 | 7.1 | one corner |
| load | bulref | 7.3 | 7.3 | two load capacitors |
| iq | bulref | 5.5 | 5.0 | register under d_cosim |
| psrr | bulref | 3.9 | 3.8 | two loads |
| core_loop | bulref | 3.6 | 3.2 | one corner |
| noise | bulref | 3.3 | 2.9 | one corner |
| short | bulref | 2.1 | 1.6 | one corner |
| all | | 645.1 | | |

The wall time of the whole CI run is in the README.
