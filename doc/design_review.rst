Design review
=============

The plan was reviewed before design work by working concrete cases through it. Each
finding below names the failing case, its severity, the fix that the design carries and the run
that covers it. A second set of cases (S1 to S4) came from a later reading of the plan and was
checked by simulation on the first-cut circuits. No limit of the specification was changed by
any finding.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A current limit of about 20 core units (40 uA at tt, 28 uA at slow_cold) starves the
       output, which needs about 125 uA at 100 uA of load, so VREF collapses on the load step.
     - fatal
     - Series PMOS on its own bias leg, sized for 310 to 720 uA over the corners. It needs 480
       leg units because the leg carries 1 uA.
     - ``short`` at every corner (1000 uA at most), ``load`` at every corner with 5 and 50 pF,
       ``stability`` at 100 uA at every corner
   * - R2
     - 2 MHz with 60 deg at 50 pF needs an output pole the 36 uA output stage cannot give, and a
       lower unity-gain frequency costs supply rejection.
     - fatal
     - Unity-gain frequency near 1.5 MHz. The buffer's own rejection with direct Miller
       compensation was 40 to 45 dB, so the Miller capacitor returns to a cascode node of the
       first stage (indirect compensation). The unity-gain frequency is printed.
     - ``stability`` at all four load points at every corner, ``psrr`` at every corner
   * - R3
     - MN2's drain follows VDDA, and its drain-induced shift times the string gain limits the
       core's supply rejection to about 43 dB.
     - serious
     - NMOS cascode MK2 on MN2, and a matching diode-connected cascode MK1 on MN1 so that both
       natives see the same drain voltage.
     - ``core_dc`` (core rejection at the mid tap, own stretch row of 55 dB), ``psrr``
   * - R4
     - At fast_hot a diode-connected MN1 sits at the edge of triode and the pair offset grows
       with temperature.
     - serious
     - Follower level shift from MN1's drain to the common gate, so both natives keep VDS -
       Vdsat of 0.1 V or more.
     - ``core_dc`` over -40 to 85 C at every corner (own stretch row), ``tc`` with 10 samples
       at every corner, ``core_startup``
   * - R5
     - Mirror threshold mismatch is a constant error at VREF, not a PTAT one, so 100 um2 mirrors
       leave 73 to 86 ppm/C at the worst of 10 samples.
     - serious
     - Mirror mains as stacks of three 80 x 20 um devices, 100 x 24 um natives, the buffer's
       1 uA return on a leg of its own, and the W3p40L3p40 PNP unit. The offset budget of each
       matched group is in ``doc/offset_budget.md`` (``make budget``).
     - ``tc`` with 10 samples at tt, slow_cold and fast_hot, own rows ``tc_trimmed_margin``
       (30 samples at tt, 60 ppm/C) and ``untrimmed_sigma`` (4 mV at every corner)
   * - R6
     - Blank one-time fuses read 000000, which loaded code 0 and pushed the first trim read out
       of range.
     - serious
     - The fuses hold the code relative to mid-code (code = fuse XOR 100000). Every transient
       bench starts from blank fuses.
     - ``trim``, ``iq`` and ``startup`` from blank fuses, ``tests/cases/trim_register.cir``
   * - R7
     - A shorted nulling resistor costs only a few degrees, so it is no useful planted fault.
     - serious
     - The planted circuit fault is a Miller capacitor typed a decade low. A scratch bench of the
       buffer alone, which is not in the repository, gave 75.3 deg clean and 18.4 deg faulted at
       tt, 50 pF; the fault's own run will replace that figure.
     - the fault entry, not built yet (signoff/pending)
   * - R8
     - Free-running clocks and one transient per settled figure would take 1 to 3 hours of CI.
     - serious
     - Clock bursts at 1 MHz, settled figures from operating points and one .dc sweep with the
       code held at the level-shifter inputs, and a core-started check in every such bench.
     - bench CPU times in ``doc/bench_times.md``, CI wall time in the README
   * - R9
     - Fully-on nfet_g5v0d10v5 switches give negative thermal noise, so .noise reads low or nan.
     - minor
     - The noise bench prints every device's term and replaces negative or nan terms by 4kT Ron
       carried to VREF by the simulated transfer. At slow_cold the replaced terms were the
       level shifters' keepers, not the mux switches.
     - ``noise`` at every corner, ``tests/test_noise_math.py``
   * - S1
     - If VDDD is made by an LDO that VREF feeds, the level shifters see both inputs low, their
       outputs can hang mid-rail, no tap is selected and VREF never starts.
     - serious
     - Each level shifter rests at 0 with its inputs low (weak pull-up on out_n). Bit 5 is wired
       inverted, so the mux rests at mid-code from VDDA alone.
     - ``late_vddd`` at every corner, own row ``startup_without_vddd``
   * - S2
     - The follower level shift adds a pole near 1 MHz to the core loop, which then crossed
       unity near 7 MHz with 21 to 28 deg of margin (simulated).
     - serious
     - 1.8 pF MIM capacitor bridging the follower, which gives 77 to 81 deg.
     - ``core_loop`` (Tian's method) at every corner, own row ``core_loop_margin`` of 50 deg
   * - S3
     - The plan loaded the fuses on the first clock edge after reset but also synchronised the
       release in two stages, so a tester that gives one edge leaves the part untrimmed.
     - serious
     - The fuses load on the third rising clk edge after rst_n rises, and scanning may start
       after it.
     - ``startup`` and ``trim`` give exactly three edges and check the loaded code,
       ``tests/cases/trim_register.cir``
   * - S4
     - With test_mode and scan_load high the register both loaded and shifted, so holding
       scan_load for two edges corrupted the code and the read-back.
     - serious
     - The register shifts only while scan_load is low.
     - ``tests/cases/trim_register.cir`` (scan_load held for two edges, six-bit read-back)
