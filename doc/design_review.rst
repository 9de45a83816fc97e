Design review findings
======================

The modulator plan went through a design review before any block was drawn,
and a second set of cases was raised against the plan and the specification
later. Every finding is kept here with the case that fails, how serious it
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
     - The ``ota`` bench prints the tail voltage at every corner: 0.339 V
       at tt, 0.298 V at slow_hot and 0.373 V at fast_cold, and the
       ``gain`` row is met at fast_cold with 81.02 dB (Benches, OTA bench,
       Results on SKY130). The bias is still the bench's stand-in.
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
     - Not yet covered: the clock generator's bench.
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
       ``sdm_sky130`` will cover the budgets themselves.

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
