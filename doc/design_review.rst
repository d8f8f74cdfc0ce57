Design review
=============

The plan was reviewed before design work by working concrete cases through it. Each
finding below names the failing case, its severity, the fix that the design carries and the run
that covers it. A second set of cases (S1 to S4) came from a later reading of the plan and was
checked by simulation on the first-cut circuits. A third set (S5 to S21) came from a review of the
first-cut circuits and benches that ran cases outside the project's own, and from the work that
followed it. A fourth set (E3, E4 and S22 to S30) came from the review of the plan's extension and
from runs of the signed-off design outside the project's benches. The runs named for it are
``signoff run signoff/bulref.toml`` inside the CI run on commit 7620c61 (extracted core, the
other blocks as schematics) unless the row says otherwise. No limit of the specification was changed by any
finding.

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
     - Mirror mains as stacks of three 60 x 20 um devices, 100 x 24 um natives, the buffer's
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
     - The planted circuit fault is the Miller capacitor XCC typed a decade low (w=2.9 for w=29).
       On the present buffer a scratch copy gave 68.1 deg clean and 33.7 deg faulted at tt, 50 pF
       and no load (schematic), and 38.4 deg at slow_cold; sign-off runs the patch itself.
     - ``tests/faults/miller_decade_low.patch``, a ``[[fault]]`` on the row ``phase_margin``
   * - R8
     - Free-running clocks and one transient per settled figure would take 1 to 3 hours of CI.
     - serious
     - Clock bursts at 1 MHz, settled figures from checked operating points with the code held
       at the level-shifter inputs, and a core-started check in every such bench.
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
   * - S5
     - VREF overshot its settled value at power-up (10 us ramp, code 32, 50 pF: 14 % at
       slow_cold), because the core's start-up pulled the mirror gate to ground with no bound and
       the buffer's output stage was left on while its input lay below the pair's range. The
       start-up bench read VREF only at 100 us.
     - serious
     - Bounded start-up (XMSD and XMSK mirror the pull-up), and a hold (XMH) that keeps the output
       stage off while the first stage has lost control. The start-up bench measures the peak over
       the whole power-up and its error over 100 to 250 us, with 1 and 10 us ramps.
     - ``startup`` at every corner, own row ``startup_overshoot`` (1 %)
   * - S6
     - After VDDA falls to 1.0 V for 10 us and returns in 1 us, VREF peaked at 1.97 V at
       slow_cold. Stage1 is held by its capacitance, not by a current, while VDDA returns.
     - serious
     - Not fixed yet. The hold of S5 cures the case at slow_cold only; tt, fast_hot and dips to
       2.0 and 2.5 V still overshoot by up to 41 % (extracted core, sign-off run on e8fb9f2). Attempts are in
       ``doc/failures.md``.
     - ``brownout`` at every corner, own rows ``startup_overshoot_brownout`` and
       ``brownout_shallow_overshoot``, both in ``signoff/pending``
   * - S7
     - One draw in 30 gave 80 to 83 ppm/C after trim, against 80. The trim turns every constant
       offset into a slope of about 2.7 ppm/C per mV.
     - serious
     - The offset budget of ``doc/offset_budget.md``, then mirror stacks of 3 x 60 x 20 um,
       100 x 24 um natives and the buffer's return on its own leg. The untrimmed sigma fell from
       11.4 to 3.1 to 3.4 mV (schematic).
     - own rows ``tc_trimmed_margin`` (30 samples at tt, 60 ppm/C) and ``untrimmed_sigma``
       (30 samples at every corner, 4 mV); ``tc`` fails when its own trim misses by more than
       half an LSB plus 0.1 mV
   * - S8
     - The settled benches accepted a core at 0.5 uA, a buffer stuck at a rail or an open
       filter; the stability bench took only the first 0 dB crossing; the short-circuit row passed
       0 uA.
     - serious
     - Every settled bench stops unless the core current (read from the tap span) lies in 1.0
       to 4.0 uA, the mid tap in 1.0 to 1.45 V and VREF within 10 mV of the filter output. The loop
       benches fail on a second 0 dB crossing and print the gain margin and the peak above three
       times the unity-gain frequency. ``short`` fails under 100 uA and prints the peak of a
       10 ns hard short.
     - ``benches/settled_op.inc``, ``benches/loop_figures.inc``, own rows ``gain_margin`` and
       ``core_loop_gain_margin`` (10 dB), ``tests/test_loop_measure.py``
   * - S9
     - ``late_vddd`` ran with blank fuses only, so a trimmed part whose VDDD comes from VREF was
       never shown to step by its trim when the fuses load.
     - minor
     - ``late_vddd`` runs at the fuse words of codes 0 and 63 and with blank fuses, and prints
       the step at the fuse load (about 80 mV at codes 0 and 63).
     - own row ``startup_without_vddd`` at codes 0, 32 and 63
   * - S10
     - Benches fed VDDA and VDDD from ideal sources.
     - minor
     - ``benches/supply.inc``: 2 Ohm and 200 pF at each supply pin, in every bench that ramps or
       modulates a supply.
     - ``startup``, ``brownout``, ``late_vddd``, ``iq``, ``trim``, ``psrr``, ``core_dc``,
       ``core_startup``
   * - S11
     - The buffer's gain margin fell to 7.6 dB at tt and 50 pF once its pair and mirror were
       enlarged for matching (an inner loop through XCC and XMC2 gave a complex pole pair near
       5 MHz).
     - serious
     - 0.8 pF damping capacitor XCD with a 40 kOhm nulling resistor XRZ, which gives 12.3 to
       16.5 dB and 63 to 85 deg (schematic).
     - ``stability`` at every corner and load point, own row ``gain_margin``
   * - S12
     - The noise bench stopped at ff, -40 C, 3.6 V with high R and C, on 75 negative terms
       against a fixed count of 64.
     - minor
     - A negative term is replaced only for a device that its operating point shows to be a
       fully-on switch (under 50 mV across it, over 0.5 V of overdrive); any other negative term
       fails the run.
     - ``noise``, ``crossings/run.sh`` (``doc/crossings.md``), ``tests/test_noise_math.py``
   * - S13
     - The Makefile compared the generated netlists with their generators, a check that
       sign-off makes itself.
     - minor
     - The generators write build/circuit/, and ``[[rebuilt]]`` entries compare it with the
       committed netlists.
     - sign-off check ``rebuilt``
   * - S14
     - ``python3 -m pip install pytest`` fails under Debian's externally managed Python.
     - minor
     - CI installs python3-pytest from the distribution, and ``make setup`` stops with a clear
       message when no Python has pytest.
     - ``.ci/run``
   * - S15
     - ``trim/trim_code.py`` read full-width digits as a number, and printed a reading of 1e308
       with 300 digits.
     - minor
     - ASCII digits only, and readings outside the window printed with %g.
     - ``tests/test_trim_code.py``
   * - S16
     - The drawn core rejected the supply by only 40.5 dB at slow_cold, because wiring and the
       mux's PMOS switches coupled VDDA-following nets onto the taps.
     - serious
     - NMOS-only tap mux, a shielded routing channel and a cascode bias resistor of long
       units, which gives 45 to 49 dB on the extracted core.
     - ``psrr`` at every corner on the extracted core
   * - S17
     - The bounded start-up of S5 needed 40 to 100 us to start the resized core, so the start-up
       row read 2.2 % at slow_cold and the settled benches' operating point, which falls back to
       a 10 us transient when gmin and source stepping fail, returned a half-started core.
     - serious
     - XMSK at 16 um (at most about 10 uA while the core is off, off once it runs), and a 1 ms
       transient fallback in the settled operating point.
     - ``startup``, ``late_vddd``, ``core_startup`` at every corner
   * - S18
     - The ``tc`` bench's single ``.dc`` temperature sweep lost the core above 70 C on the final
       sizes and read up to 13,984 ppm/C.
     - serious
     - 14 checked operating points, one a temperature.
     - ``tc`` at every corner
   * - S19
     - Nothing was drawn, so no row was judged on an extracted netlist.
     - serious
     - ``layout/bulref_core.py`` draws the core; signoff/bulref.toml simulates its extraction
       with capacitance, and signoff/bulref_core.toml judges DRC, LVS and the core's start-up.
     - ``signoff run`` of both configurations; planted fault ``q2_emitter_on_q1`` (LVS)
   * - S20
     - At ss, -40 C, 3.0 V with low R and C, a crossing of the ranges outside the sign-off
       corners, the NMOS cascode MK2 kept 7 mV of VDS - Vdsat against the 0.05 V design target.
     - minor
     - MK1 and MK2 at 0.85 um and a cascode bias resistor of 20 units, which share the headroom
       between MK2, the mains and the natives: 0.055 V and 0.134 V there, and 0.116 V on the
       natives at ff, 85 C, 3.0 V (extracted core, ``core_dc``).
     - ``core_dc`` at every corner, ``make crossings`` (``doc/crossings.md``)
   * - S21
     - The start-up bench took the peak of VREF over the whole power-up against the loaded
       code's settled value, so at code 0 a core that reached the mid-code level before the
       fuse load would read about 7 % of overshoot that is none.
     - minor
     - The peak is taken against the higher of the mid-code and loaded-code levels (both from
       the settled taps), and from 60 us on against the loaded code's level alone.
     - ``startup`` at every corner, own row ``startup_overshoot``
   * - S22
     - With the buffer's hold and headroom detector, every settled operating point failed Newton,
       gmin and source stepping and ended in the transient op, which read up to 0.14 mV off by
       its solver path. The ``model`` bench took 419 s at tt.
     - serious
     - A seed of the design's own operating point (``benches/nodeset.inc``, written by ``make
       nodeset``) and a tighter convergence test in the settled op. ``core_dc`` reads checked
       operating points.
     - the settled benches at every corner, ``tests/test_nodeset.py``
   * - E3
     - About 80 % of the supply current follows the core's PTAT current, so the macro drew 54.1 uA
       at tt, 63.6 uA at tt and 85 C and 73.0 uA at fast_hot, and a flat bias alone would leave
       fast_hot near 62 uA.
     - serious
     - The current comes from the output stage: XMD at 24 units instead of 36, which the
       charge-balanced hold allows, with the phase margin at 56.5 deg. A table of current by
       block at tt and fast_hot in the datasheet, and the stretch row
       ``supply_current_corners``. No flat bias was added, because every corner is under 60 uA
       without one.
     - ``iq`` at every corner (41.8 uA at tt, 29.6 at slow_cold, 56.3 at fast_hot);
       ``signoff sim signoff/bulref.toml iq_blocks --corner tt,slow_cold,fast_hot``
   * - E4
     - Releasing stage1 and the pull-down on one event: XMD, back with its bias while XMH still
       held stage1 during the limit leg's 10 us recovery, emptied VREF to 0 V after every dip to
       1.0 V, which the overshoot rows passed.
     - serious
     - The limit leg recovers on its own leg (XMHC against XMHB), and XMD is switched by the hold
       through two inverters (held, run), so it returns only after XMH lets stage1 go. The own row
       ``brownout_recovery``.
     - ``brownout`` at every corner, dips to 1.0 and 2.0 V, codes 0 and 63, 100 uA and 50 pF:
       at most 0.026 % 100 us after the return
   * - S23
     - A dip of VDDA to 1.0 V left XM6 fully on, so VREF followed VDDA down and overshot by 35.9 %
       at fast_hot on the return.
     - serious
     - XMH holds stage1 at VDDA while the tail is starved, the limit leg lags or the headroom
       detector (XMDT, XMDS) sees VDDA within a VSG of VREF. XCQ returns the charge that the hold
       couples into VREF through XCD and XCC.
     - own row ``startup_overshoot_brownout`` at every corner, codes 0 and 63: at most 0.77 %
   * - S24
     - Dips to 2.0 and 2.5 V left the core running, but stage1 could not follow a 1 V/us return,
       because XM6 near weak inversion turns 1 mV of lag into 20 mV/us at VREF (40.6 % at
       slow_cold, 2.0 V, before the hold was reworked; 1.70 % at fast_hot, 2.5 V after).
     - serious
     - XCV, 0.8 pF from the cascode source to VDDA, makes XMC2 sink C*dV/dt less while VDDA
       rises, which lifts the buffer's rejection at 1 MHz from 12.6 to 26.5 dB. The shallow row
       covers codes 0 and 63 at both dip levels.
     - own row ``brownout_shallow_overshoot`` at every corner: at most 0.65 %; scratch runs of
       the ``brownout`` deck at dips to 1.5 and 2.8 V and returns of 5 us (at most 0.76 %,
       ``doc/failures.md``); faster returns in S29
   * - S25
     - The row ``model_agreement`` could not fail on the model's temperature, supply or load
       terms, because at 27 C the fit pins VEB3 and the PTAT gain to the same core run.
     - serious
     - The own row ``model_away`` compares the model with the transistors at codes 0, 32 and 63
       at -40 and 85 C, 3.0 and 3.6 V and 100 uA.
     - ``model`` at every corner: at most 0.29 mV
   * - S26
     - The schematic's mirror mains (60 by 20 um) and other whole devices fell in other model
       bins than the drawn fingers, and the two errors cancelled to within 1 uV at tt.
     - minor
     - ``circuit/gen_core.py`` writes one instance a drawn finger, checked against the layout's
       device table.
     - ``tests/test_core_fingers.py``; ``signoff sim signoff/bulref.toml untrimmed --corner tt
       --schematic`` within 0.1 uV of the extracted core; LVS of ``signoff/bulref_core.toml``
       (377 devices)
   * - S27
     - ``trim/trim_code.py`` ended in a traceback for a code of 5,000 digits and echoed the
       converted value instead of what was typed.
     - minor
     - Each bad input is refused in a plain sentence that quotes the input.
     - ``tests/test_trim_code.py``
   * - S28
     - The datasheet gave no transient response to a load or supply step.
     - minor
     - Benches ``load_transient`` and ``line_transient``, run by ``make transients`` outside CI
       and kept in ``doc/records.md``.
     - ``make transients`` on commit ea7712a, three corners, 5 and 50 pF
   * - S29
     - Cases outside the rows: a return of VDDA faster than about 2 V/us from a dip that leaves
       the core running (1.2 to 5.1 % in 0.5 and 0.3 us from 2.5 V, 16 % in 0.3 us from 2.0 V at
       fast_hot, code 0), and 5 pF on VREF, where the charge of the hold gives ten times the
       voltage (up to 19.8 % after a dip to 1.0 V).
     - serious
     - Not fixed. Twice XMX's current halved the error of fast returns but unbalanced the hold's
       charge at the dip to 1.0 V (1.39 % at fast_hot). The datasheet gives both cases as
       limitations with a supervisor hold-off of 100 us.
     - scratch runs of the ``brownout`` deck at every corner, codes 0 and 63 (``doc/failures.md``)
   * - S30
     - After a short of VREF to VSSA is released, VREF overshoots towards VDDA and the hold keeps
       it high until the load discharges it; undocumented.
     - minor
     - Datasheet limitation and README; circuit unchanged, as no row binds it.
     - none; documents only
