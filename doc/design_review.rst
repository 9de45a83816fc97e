Design review findings
======================

The modulator plan went through a design review before any block was drawn,
and a second set of cases was raised against the plan and the specification
later. A third set came from the library, the primitives, the OTA and the
quantizer as built on SKY130. Every finding is kept here with the case that fails, how serious it
is, the fix or the reason for none, and the test or run that covers it. A
finding that nothing in the project covers yet names the part that will.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A PMOS input pair with its gates at VCM = VDD/2 leaves 12 mV to 36 mV
       across its tail, so gain, swing and the gain fault would be judged on
       a starved amplifier.
     - serious
     - NMOS input pairs in the OTA and the preamp on both kits.
     - The ``ota`` bench prints the tail voltage at every corner: 0.343 V
       at tt, 0.302 V at slow_hot and 0.376 V at fast_cold, and the
       ``gain`` row is met at fast_cold with 79.58 dB (Benches, OTA bench,
       Results on SKY130, commit 7875742). The bias is still the bench's
       stand-in.
   * - DR-2
     - A switched-capacitor common-mode loop inside ``ota`` leaves .op, .ac
       and .dc without an operating point, and the outputs go to a rail.
     - serious
     - The OTA brings its common-mode control out as a pin; the integrator
       holds the switched-capacitor network, and the benches close the loop
       with a controlled source.
     - The ``ota`` bench closes the loop with a controlled source, prints
       the output common mode, within 0.5 mV of VCM at every corner, and
       stops when it is more than 10 mV off. Not yet covered: the
       modulator transients with the real network.
   * - DR-3
     - An in-band fit of the noise slope misses the NTF by up to 69 dB/decade
       on an ideal loop at 4096 cycles.
     - serious
     - The estimator is proven on the behavioural loop over at least 100
       draws before the ``ntf_slope`` row is wired.
     - Not yet covered. A unit test of the first modulator issue runs the
       behavioural loop through the estimator (pending row
       ``plan:ntf_model``).
   * - DR-4
     - Loads and latch left out of the quantizer offset budget give about
       1.6 mV of offset, and 3 or more misses in 40 samples half the time.
     - serious
     - A split budget or switched-capacitor offset compensation, chosen by a
       40-sample schematic Monte Carlo at three corners before layout.
     - The 40-sample schematic Monte Carlo of both approaches is recorded
       (Quantizer, Offset study). Approach B, chosen for its settling in
       p1, resolves 40 of 40 at each corner as built, and on the layout the
       ``quantizer_mc`` row is met with 40 of 40 at each corner (Quantizer,
       Sign-off on the layout). Its margin at fast_cold is the thinnest: the
       nominal schematic misses +-1 mV there.
   * - DR-5
     - One sign-off run of ``sdm_sky130`` needs about 150 core-minutes, over
       80 minutes of wall time on 2 cores.
     - serious
     - CI is budgeted in core-minutes, and every CI run prints the wall time
       and core-minutes of each configuration.
     - ``.ci/run`` prints the table; the ``prims_sky130`` configuration is
       timed from this release on. The ``sndr`` run time stays open until
       the first modulator issue measures it.
   * - DR-6
     - The peak of u2 over 1024 cycles reads as low as 0.90 FS against
       1.52 FS over a long run.
     - moderate
     - ``tran`` runs at 437.5 Hz, FS is sized on the long-run peak, and each
       sign of a peak meets its own edge of the gain window.
     - Not yet covered: the ``tran`` bench of the first modulator issue and
       the characterisation.
   * - DR-7
     - A minimum SKY130 transmission gate measures 239 kOhm at slow_hot, so
       two in series leave the sampling and the OTA short of settling.
     - moderate
     - Each switch is held to at most 60 kOhm at VCM at slow_hot.
     - Not yet covered. The transmission-gate primitives are drawn
       (``tgate_min``, ``tgate_x4``, ``tgate_dummy``), but no bench holds a
       switch to 60 kOhm yet; the integrator issue sizes the sampling
       switches and measures them.
   * - DR-8
     - An open PMOS in the static latch droops only millivolts in a cycle,
       so ``open_latch`` could pass.
     - moderate
     - The fault opens one NMOS of the dynamic latch's cross-coupled pair,
       with no floating gate.
     - The ``open_latch`` fault cuts LN1's drain from LA in the layout,
       with its gate left on LB, and the ``quantizer`` row then gives 0 at
       every corner, so it is caught. ON and OP, which the bench probes,
       are named in the top cell so that they stay reachable under it.
   * - DR-9
     - A prior decision of +-0.5 V is below the largest quantizer input.
     - moderate
     - The ``quant`` bench applies a prior decision at 1.6 FS of the other
       sign.
     - The ``quant`` bench gives +3 mV after -1.6 FS and -3 mV after
       +1.6 FS twice in its 24 decisions (Benches, Quantizer bench), and
       the extracted quantizer resolves them at every corner and in every
       sample.
   * - DR-10
     - The SKY130 lock held the Monte Carlo and model rows as binding, which
       would have kept release 1 from being cut.
     - moderate
     - The Monte Carlo moves into release 1; the model row joins the lock
       with the views in release 2.
     - The locked SKY130 limits carry ``quantizer_mc`` and no model row, and
       ``signoff run`` compares the project's copy with the lock on every
       CI run.
   * - DR-11
     - The Candy-optimal coefficients swing u2 to 4.5 FS.
     - moderate
     - FS is set for each configuration in the sizing table.
     - Not yet covered: release 3 (pending row
       ``plan:config:candy_optimal``).
   * - DR-12
     - A 20 ns gap with a 30 ns delayed phase lets p1d overlap p2.
     - moderate
     - A delayed phase falls at least 10 ns before the other phase rises, at
       every corner.
     - The ``clock`` bench drives the extracted ``clockgen`` into the
       gates of the switches it will drive, and the rows ``clock_delayed``
       (at least 10 ns), ``clock_gap`` and ``clock_gap_max`` (20 ns to
       60 ns), ``clock_edge`` and ``clock_current`` hold at every corner:
       delayed phases 17.02 ns ahead of the other phase at fast_cold, gaps
       24.27 ns to 54.69 ns (``signoff sim signoff/sdm_sky130.toml clock``
       on commit 234d7a8). Its tests run behavioural clocks 9 ns and 10 ns
       ahead (Benches, Clock bench).
   * - DR-13
     - Two behavioural loops with small errors differ by up to 8.5 dB of
       SNDR at 4096 cycles, too much for a 3 dB model row.
     - moderate
     - The statistic is chosen on such a pair before the model row is wired.
     - Not yet covered: the views of release 2 (pending row
       ``plan:views:sky130``).
   * - DR-14
     - The clock generator and latches needed more current, and capm.11
       set a larger MIM pitch, than the first budgets held.
     - moderate
     - Current budget 5.5 uA, area about 44,000 um2.
     - The capacitor arrays are drawn at the capm.11 pitch (9.48 um by
       9.745 um for an 8 um unit) and pass the kit's DRC in
       ``signoff run signoff/prims_sky130.toml``; ``caparray_12`` holds 30
       sites in 2,919 um2. The ``current`` and ``area`` rows of
       ``sdm_sky130`` will cover the budgets themselves. The clock
       generator draws 0.576 uA at tt and at most 0.641 uA (fast_cold)
       against its share of 0.787 uA, the row ``clock_current`` (Clock
       generator, Current budget).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The ``cap_ratio`` row has only an upper bound of 0.5 %. A signed
       error of 100 (measured/nominal - 1) prints -3.0 for a 1:2 array that
       extracts at 1.94, and the row passes.
     - serious
     - The ``capratio`` bench prints the magnitude of each ratio's error.
       Its tests use errors of +0.6 % and -0.6 %, and both must fail.
     - The ``capratio`` bench prints each error as a magnitude, and its
       unit tests (``make unit``, ``capratio-plus-0.6`` and
       ``capratio-minus-0.6``) print 0.6 for stand-in ratios 0.6 % high
       and 0.6 % low. On the drawn arrays every ratio is slightly low, by
       at most 0.130 % (``caparray_1248`` D/A at fast_cold), so the row is
       met at every corner.

Review of the first blocks
--------------------------

These findings were raised on the library, the primitives, the OTA and
the quantizer as built on SKY130 (Design review of the modulator plan,
section Review of the first blocks on SKY130). Rows for findings that a
later issue mends name the part of that issue that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR-1
     - Each PMOS folding source carries 0.65 uA against a 0.9 uA tail. On
       a large step one input device takes the whole tail, its folding
       node falls from 1.42 V to 0.23 V, and only the 0.2 uA sink pulls
       that output, so integrator 1 slews at 0.55 V/us at slow_hot against
       1 V/us.
     - serious
     - Each folding source carries at least 1.2 times the tail current.
     - The folding sources carry 1.24 to 1.25 times the tail as drawn
       (Integrator OTA, Sizing). The ``ota_step`` bench runs the OTA as
       integrator 1 in p2 with the plan's load and the worst -3 dBFS step
       each way, and its ``slew`` and ``settling`` rows hold on the
       extracted OTA at every corner in ``signoff run
       signoff/sdm_sky130.toml`` on commit 7875742: 1.125 V/us and
       1.534 us at slow_hot. With the sizing table of commit cd9eef9 the
       same bench gives 0.76 V/us on the schematic at slow_hot. Its tests run a clamped stand-in of known slew and time
       constant against hand figures (``tests/ota_step.test``).
   * - LR-2
     - At fast_cold every +-1 mV decision comes out inverted while the
       preamp output has the right sign, and the +-3 mV row passes with
       almost no margin on ideal 2 ns edges and a 40 ns gap.
     - serious
     - Find and mend the mechanism (the strobe apart from the edge that
       opens the sampling switches, smaller latch inputs); the ``quant``
       bench runs with a 20 ns gap and 5 ns edges.
     - The inversion was the bench's trapezoidal integration, not the
       circuit (Quantizer design note, Small decisions at fast_cold,
       trials at commits d33e11f and f67a7ab and ``--at tmax=0.5n`` at
       95b3cf4). The ``quant`` bench now uses Gear integration, a 20 ns
       gap, 5 ns edges and a hold check, the stretch row ``quantizer_1mv``
       runs it at +-1 mV, and ``signoff run signoff/sdm_sky130.toml --only
       spec -j 2`` on commit 3e4aedc (``report.json``) ran it on the
       extracted quantizer at the three corners with 40 samples each.
       The ``quantizer`` and ``quantizer_mc`` rows are met, the latter
       with 38 of 40 at fast_cold. The extracted quantizer misses
       +-1 mV at tt and fast_cold from an offset of the layout, traced
       to unequal wiring capacitance on the two sides of the dynamic latch
       (Quantizer design note, Sign-off on the layout); risers drawn
       mirrored about the latch's middle are open. The ``quant`` bench now
       takes its phases from the extracted ``clockgen`` with the rest of
       their load, and in the ``.ci/run`` of commit fc87177 the
       ``quantizer`` row and ``quantizer_mc`` (40 of 40 at each corner)
       are met there; ``quantizer_1mv`` misses at all three corners.
   * - LR-3
     - The layout check judged only cells named ``dpair_*``, ``mirror_*``
       or ``caparray_*``. 12 of 29 layouts were judged by nothing, and a
       test held that a guard cell with its ring wiped passes.
     - serious
     - The ring rule judges every cell whose own paint holds a device, at
       any depth; the dummy rules stay on cells named as matched
       primitives, wherever they are placed; a layout that no rule judges
       fails unless ``verify/exempt`` gives its reason.
     - ``tests/layout_check.test``: the wiped guard ring fails
       (``layout-check-unmatched``), a transmission gate with a side of
       either ring removed fails (``layout-check-tgate-ring``), and so do
       a block of the OTA and of the quantizer with a ring side removed
       inside the block's GDS (``layout-check-ota-block``,
       ``layout-check-quantizer-block``). A layout without a device fails
       unless exempt, and a stale or garbled exempt entry fails
       (``layout-check-exempt*``). ``make check-layout`` judges every
       built layout. Four weaknesses stay as listed misses
       (``layout-check-miss-*``, Layout check, Limits).
   * - LR-4
     - ``make unit`` and ``make check-layout`` trusted Magic's exit
       status, which is 0 when a script stops at top level; a garbled line
       in the list of known misses gave exit 0 with no verdict.
     - serious
     - Both recipes pass only when the last line of their log is exactly
       their verdict; both scripts run their top level under ``catch``.
       Each known miss holds the wrong result it gives.
     - ``tests/recipes.test`` runs the project's own Makefile on copies
       with a garbled misses line and with stand-in scripts that stop,
       before and after the verdict, and each recipe fails
       (``recipe-unit-garbled``, ``recipe-unit-stops``,
       ``recipe-layout-stops`` and others). The runner's own cases
       (``runner-*``) show that a listed miss with another result fails.
   * - LR-5
     - ``ara::guard_ring`` around a finished primitive put the new ring's
       n-well 0.105 um from the old p-tap ring against 0.13 um (nwell.1,
       diff/tap.10).
     - serious
     - Every ring keeps the kit table's distances from what the fragment
       already holds, layer by layer (Layout library, Drawing). An
       ``nwell`` ring around n-diffusion, p-tap or an n-well is refused.
       ``ara::ringed`` puts any primitive inside further rings.
     - ``tests/rings.test`` draws a ``ptap`` and an ``ntap`` ring around
       each kind of primitive and requires Magic's ``drc(full)`` style to
       find nothing (``ring-ptap-*``, ``ring-ntap-*``), refuses an
       ``nwell`` ring around each (``ring-nwell-*``), and shows that a ring
       one grid step nearer breaks the rule that sets each distance
       (``ring-*-limit``). The new cell ``dpair_n_collector``, the
       ``dpair_n_abba`` pair inside an n-tap collector ring, passes DRC,
       LVS and extraction in ``signoff run signoff/prims_sky130.toml``.
   * - LR-6
     - Cutting the input pair to 0.15 um takes the folding-node
       resistance from 3.46 MOhm to 1.64 MOhm at slow_hot, about 6 dB,
       because the PMOS source loads that node 3.85 times more than the
       designed input device. The gain stays near 65.7 dB, and would stay
       near 70 dB even with a perfect source, so the gain row holds.
     - serious
     - None that keeps the design. The fault stays open with this
       analysis, and the PMOS sources get more headroom.
     - Open in ``signoff/pending`` (``short_input_pair``), with 65.9 dB
       at slow_hot as its best figure. The analysis from the operating
       point and three attempts on the resized OTA, built with and
       without the fault by ``make study-gain-fault`` on commit 7875742,
       are in Integrator OTA, The gain fault. Only PMOS cascodes short
       enough to take 7 dB off the designed gain catch it.
   * - LR-7
     - A one-row ABBA pair put both end dummies and the extra drain
       column on DP: ``dpair_n_abba``, extracted by ``signoff extract`` on
       commit 11ffbbc, gave DP 1.12 um2 of drain junction against
       0.56 um2 on DN.
     - moderate
     - Every row of a pair ends on TAIL, shared with the end dummies, and
       both drains see the same junction. With four fingers a side in a
       row, each drain is shared by two fingers of one side (AABBBBAA);
       with two, each finger has its own drain column and a dummy on the
       rail stands between DP and DN (Layout library, Differential pair).
     - ``tests/drawn.test`` extracts pairs in Magic and sums the drain
       junction areas on DP and DN from the netlist: the ``dpair_n_abba``
       set gives 1.12 um2 on each, and four fingers a side, the
       ``dpair_n_long`` set, three rows and two end dummies each give
       equal areas on both (``drawn-pair-drains-*``). The leakage of
       a dummy between the OTA's folding nodes at slow_hot is at most
       0.47 pS against about 290 nS at the node (``pair-dummy-leak``).
   * - LR-8
     - ``mirror`` accepted an output on its own source net and shrank its
       ports to IN VSS.
     - moderate
     - An output on the reference or source net, or two outputs on one
       net, is an error naming the parameter.
     - ``tests/primitives.test``: ``mirror-output-on-reference``,
       ``mirror-output-on-source``, ``mirror-output-on-given-source``,
       ``mirror-output-on-bulk`` and ``mirror-outputs-share-net``.
   * - LR-9
     - Test tables were loaded as kits named broken, nosizes, partial and
       relabel, an unset ARA_KIT meant sky130 in the schematic tables, and
       a table without the MIM capacitance keys loaded.
     - moderate
     - Every made-up kit is ``nokit``, one table to a folder; an unset
       ARA_KIT stops the schematic tables and the Magic build; the loader
       requires ``device(mim,carea)`` and ``device(mim,cperim)``.
     - ``tests/kit.test`` (``kit-mim-area``, ``kit-mim-perimeter``,
       ``kit-every-key``, ``kit-keys-read``, ``kit-build-unset``) and
       ``tests/schematic.test`` (``schematic-default-kit``,
       ``schematic-empty-kit``).
   * - LR-10
     - The bench document still said the quantizer was not drawn, the
       schematic document gave M5 and M6 a length of 2 um against 6 um,
       and tables named "the build of the commit that added this section"
       instead of a run.
     - moderate
     - Superseded sections point to the current one, and each table of
       figures names its commit and report.
     - The bench document's results of the first quantizer schematic are
       marked as superseded and point to the Quantizer design note,
       section Sign-off on the layout. The schematic document gives M5 and
       M6 a length of 6 um. Each table of figures names its commit and the
       report or log that printed it, and the tables that the current
       design changes were run again on commit bbf1fcc.
   * - LR-11
     - Phase margin was tested only on a one-pole stand-in, where a phase
       read at the wrong frequency still gives 90 degrees, and the flicker
       part of the noise only as greater than zero.
     - moderate
     - A two-pole stand-in with a hand-worked margin, and the flicker
       density of one kit device against its model card.
     - ``tests/ota_bench.test``: a second pole at 4 MHz prints 2.300 MHz
       and 60.1 degrees, the hand values (``ota-bench-two-pole``), one at
       8 MHz prints 72.5 degrees, and a planted patch that reads the phase
       at 6 dB shows only on two poles (``ota-bench-phase-planted``).
       ``tests/ota_noise.test``: one nfet_01v8 (6 um by 3 um) gives
       2.330e-22 A2/Hz at 10 Hz against the hand value from its card
       within 5 % (``noise-flicker-hand``), and the noise script's
       flicker integral matches the hand density over 1 Hz to 1 kHz
       (``noise-flicker-integral``). A resonance that crosses 0 dB twice
       stays a listed miss (``ota-bench-two-crossings``).
   * - LR-12
     - The testbench's tanh common-mode source of gain 1000 switched CMC
       between the rails in a transient.
     - moderate
     - Transient benches use a linear controlled source or the real
       switched-capacitor network.
     - The ``ota_step`` bench closes the common-mode loop with a linear
       source of gain 1 around a diode copy of the sinks, whose loop
       crosses over at 0.82 MHz with 89.9 degrees of margin at slow_hot
       (Benches, OTA step bench). The real switched-capacitor network
       comes with the integrator issue, parts 1 and 2.
