Quantizer
=========

The one-bit quantizer compares the differential output of the second
integrator with zero once a clock period. A preamp with positive feedback
drives a dynamic latch, and a static latch of two cross-coupled NAND gates
holds the bit for the whole period. The preamp stores its own offset on two
input capacitors in p2 (approach B of the offset study below), so the
input pair and the loads need not be sized for matching.

.. list-table:: Ports, in netlist order
   :header-rows: 1

   * - Port
     - Description
   * - INP, INN
     - differential input, sampled onto C1 and C2 in p1
   * - VCM
     - common-mode reference, the outer plates of C1 and C2 in p2
   * - P1, P1B, P2, P2B
     - the non-overlapping phases and their complements
   * - VBNQ
     - gate of the preamp tail, from an NMOS diode of the bias block
   * - DOUT, DOUTB
     - the bit and its complement; DOUT is 1 when INP is above INN
   * - AVDD
     - supply of the preamp and of the switches' PMOS
   * - DVDD
     - supply of the latches
   * - VSS
     - ground

Operation
---------

In p2 the outer plates A1 and A2 of C1 and C2 sit at VCM, and F1 and F2
close each input device from gate to drain. The gates G1 and G2 then
settle where the preamp, loads included, is balanced, and C1 and C2 keep
that offset. In p1 the outer plates follow INP and INN, so the gates move
by the input difference and the preamp amplifies it without its offset.
The dynamic latch is precharged in p1: LR1 to LR4 hold LA, LB, X1 and X2
at DVDD while LT is off.

When p1 falls, P1B turns LT on and the precharge off. LI1 and LI2 discharge
X1 and X2 at rates set by OP and ON, and the cross-coupled pairs LN1, LN2
and LP1, LP2 take the faster side to VSS. Two inverters on each side (I1
to I4) carry LA and LB to the NAND latch. LA low sets DOUT, LB low sets
DOUTB, and the NAND latch keeps the bit when the dynamic latch is
precharged again in the next p1.

The inverters are there because a NAND gate's input capacitance depends
on the bit the latch holds: the series NMOS of the gate sees a grounded
source only when the other input is high. Driven straight from LA and LB,
the NAND latch loaded the two sides unequally and the dynamic latch
repeated its last decision for inputs of +-3 mV at fast_cold (see the
study below).

The loads are diodes MD1, MD2 in parallel with the cross-coupled MC1, MC2.
Both have the same width, so the feedback factor is
l(diode) / l(cross) = 3.36 / 3.955 = 0.85, which raises the preamp gain by
1/(1 - 0.85) and leaves it without memory.

.. list-table:: Devices on SKY130, from the ``quantizer`` dictionary (w is the total width)
   :header-rows: 1

   * - Devices
     - Role
     - w (um)
     - l (um)
     - nf
   * - S1N to S4N, S1P to S4P
     - ``switch_n``, ``switch_p``
     - 0.84
     - 0.15
     - 1
   * - C1, C2
     - ``cap_unit``, MIM
     - 8
     - 8
     -
   * - M1, M2
     - ``input``
     - 4
     - 2
     - 2
   * - MT
     - ``tail``
     - 4
     - 4
     - 2
   * - F1, F2
     - ``feedback``
     - 0.42
     - 0.15
     - 1
   * - MD1, MD2
     - ``diode``
     - 1.68
     - 3.36
     - 2
   * - MC1, MC2
     - ``cross``
     - 1.68
     - 3.955
     - 2
   * - LT
     - ``latch_tail``
     - 1
     - 0.15
     - 1
   * - LI1, LI2
     - ``latch_in``
     - 4
     - 1
     - 2
   * - LN1, LN2
     - ``latch_n``
     - 1
     - 0.5
     - 1
   * - LP1, LP2
     - ``latch_p``
     - 1
     - 0.5
     - 1
   * - LR1 to LR4
     - ``precharge``
     - 0.42
     - 0.15
     - 1
   * - I1P to I4P, I1N to I4N
     - ``buffer_p``, ``buffer_n``
     - 0.42
     - 0.15
     - 1
   * - A1, A2, B1, B2
     - ``nand_p``
     - 0.42
     - 0.15
     - 1
   * - A3, A4, B3, B4
     - ``nand_n``
     - 0.42
     - 0.15
     - 1

The layout draws one dummy finger at each end of the rows of the input
pair, the tail and the loads, and LVS compares them, so the schematic
holds them too: two NMOS dummies on each of ON and OP with the input's w
and l, two on TAIL with the tail's, and on each of ON and OP two PMOS
dummies with the diode's length and two with the cross-coupled load's,
each with its other terminals on VSS or AVDD. Dummies with every terminal
on one net, and MIM dummies with both plates on VSS, are dropped by LVS
and are not drawn in the schematic. The switches have no dummies, which
would leak charge from the capacitors' plates.

Offset study
------------

The plan left two ways to meet the offset budget (Design review findings,
Plan review, DR-4). Approach A (``xschem/quantizer_split.sch``, the
``quantizer_split`` dictionary) drives M1 and M2 from INP and INN directly
and sizes the input pair (20 um by 14 um) and the loads (4 um and 3.4 um
by 20 um) for a split budget, with a transmission gate (``reset_n``,
``reset_p``) across ON and OP in p2. Approach B is the circuit above. The
latches are the same in both, with ``latch_in`` as one 4 um finger in A.

We ran the ``quant`` bench (see Benches, Quantizer bench) on the schematic
of each approach at tt, slow_hot and fast_cold, with 40 mismatch samples
(seeds 1 to 40) and the nominal run at each corner::

    signoff sim signoff/sdm_sky130.toml quant --schematic --samples 40 --corner <corner>
    signoff sim signoff/sdm_sky130.toml quant --schematic --samples 40 --corner <corner> \
        -D quantizer_netlist=build/sky130/spice/split/quantizer.spice

``make`` writes ``build/sky130/spice/split/quantizer.spice``, approach A
under the cell's name, and the ``quantizer_netlist`` entry of ``[vars]``
points the cell ``quantizer`` at it, so no second cell is signed off. The
same runs were made with ``--at vsmall=1m``, which sets the small decisions
to +-1 mV. All the figures below are from these runs on the build of
commit 673d9b9, read from each run's ``run.log``
(``build/signoff/sdm_sky130.sim.quant/spec/quant/<corner>_sample_<n>/``).

.. list-table:: Samples resolved, of 40, and the nominal run
   :header-rows: 1

   * - Corner
     - A, +-3 mV
     - B, +-3 mV
     - A, +-1 mV
     - B, +-1 mV
   * - tt
     - 40 (nominal 1)
     - 40 (nominal 1)
     - 25 (nominal 1)
     - 30 (nominal 1)
   * - slow_hot
     - 40 (nominal 1)
     - 40 (nominal 1)
     - 20 (nominal 1)
     - 30 (nominal 0)
   * - fast_cold
     - 40 (nominal 1)
     - 2 (nominal 0)
     - 7 (nominal 0)
     - 0 (nominal 0)

The settling of the preamp is taken on the nominal runs at +-3 mV, for
+3 mV after -3 mV, as the share of the change of OP - ON up to the strobe
that is reached at half and at three quarters of p1.

.. list-table:: Preamp settling and gain, nominal runs at +-3 mV
   :header-rows: 1

   * - Corner
     - A, 50 % / 75 % of p1
     - B, 50 % / 75 % of p1
     - A gain
     - B gain
   * - tt
     - 56.4 % / 79.7 %
     - 99.96 % / 100.03 %
     - 11.94
     - 12.03
   * - slow_hot
     - 55.9 % / 79.3 %
     - 99.38 % / 99.99 %
     - 10.75
     - 13.79
   * - fast_cold
     - 58.3 % / 80.8 %
     - 100.10 % / 100.03 %
     - 13.11
     - 8.54

The preamp of approach A is still rising at the strobe at every corner,
while approach B is settled by half of p1. A's gain is therefore the value at the strobe and not its
final gain. At tt and slow_hot, B keeps more margin at +-1 mV (30 of 40
against 25 and 20). The hysteresis that the bench prints is at most 0.04 mV
in any run of either approach at +-3 mV.

Approach B misses at fast_cold. In the nominal run every +-3 mV decision
whose sign differs from the bit that DOUT holds is missed, and every
other decision resolves, so the latches repeat the prior decision. The
preamp gives the latch 26 mV there (a gain of 8.54), against 36 mV at tt
and 39 mV from approach A at fast_cold. Runs of the same nominal deck by
hand with larger small decisions resolved at +-5 mV and +-6 mV and missed
at +-4 mV. A probe, a copy of the fast_cold deck whose diode and
cross-coupled loads were edited to one 1 um finger each instead of two of
0.5 um, gave a gain of 11.25 and resolved at +-3 mV. The same edit of the
input pair alone (one 4 um finger) gave 8.72 and still missed. The narrow
load fingers of the sizing table therefore cost B about a quarter of its
gain at fast_cold, and the latch cannot resolve what is left.

Approach B stays the chosen circuit, for its settling and its margin at tt
and slow_hot. The runs above were made before two changes to it, which
the next section explains.

Approach B after the study
~~~~~~~~~~~~~~~~~~~~~~~~~~

A probe of the fast_cold nominal deck showed that the misses were not a
lack of gain alone. With two inverters inserted between LA, LB and the
NAND latch, and nothing else changed, the same deck resolved +-3 mV at the
same gain (8.54), so the NAND latch's load, which depends on the bit it
holds, had been holding the dynamic latch to its last decision. With the
inverters, the 40 mismatch decks of fast_cold still resolved only 21 of
40, because a gain of 8.5 leaves the latch's offset too large. Loads of
0.84 um fingers at 6.72 um and 7.905 um, the same W/L per device as the
exploration's single 1 um finger at 4 um, resolved 40 of 40 in those
decks, and so did 1 um fingers at 8 um and 9.41 um; the first are shorter
and were taken. These probes edited copies of the decks that
``signoff sim`` left and are not committed.

The circuit then took both changes, the buffers and the loads at 6.72 um
and 7.905 um. The loads were halved in length later, together with a
second tail finger (Preamp tail headroom). The same runs on its
schematic, with the commands above, on the build of commit 2be18e3, gave
(each run's ``run.log``, as above):

.. list-table:: Approach B as built, samples resolved of 40 (nominal result in brackets)
   :header-rows: 1

   * - Corner
     - +-3 mV
     - +-1 mV
     - Gain, nominal (samples)
     - Settled at 50 % / 75 % of p1, nominal
     - Worst resolve time, nominal
   * - tt
     - 40 (1)
     - 40 (1)
     - 12.71 (11.09 to 14.37)
     - 92.0 % / 98.2 %
     - 1.52 ns
   * - slow_hot
     - 40 (1)
     - 39 (1)
     - 13.97 (12.31 to 15.65)
     - 86.8 % / 96.2 %
     - 3.57 ns
   * - fast_cold
     - 40 (1)
     - 1 (0)
     - 10.70 (9.23 to 12.27)
     - 96.3 % / 99.4 %
     - 0.82 ns

Every sample resolves +-3 mV at every corner. At fast_cold even the
nominal run missed +-1 mV. We took this for an offset at first, but it
came from the bench's integration and not from the circuit (Small
decisions at fast_cold, below). The hysteresis the bench prints stays
under 0.04 mV.

To list the samples that missed, with their seeds, from a ``signoff run``
whose spec check ran the Monte Carlo::

    tclsh benches/quant_misses.tcl build/signoff/sdm_sky130/report.json

``report.json`` holds each row's verdict and the corners but no sample's
value, so the script reads ``resolved`` from each sample's ``run.log`` and
the seed from its ``run.sp``, in ``spec/quant/<corner>_sample_<n>`` beside
the report. It stops with a message when the report cannot be parsed, has
no spec section, names no corners or has no ``quantizer_mc`` result with
its sample count, and when a sample has no run folder, no seed or no
single ``resolved`` figure of 0 or 1. Its tests (``tests/quant_misses.test``)
use a hand-written report with two misses at tt and one at fast_cold, in
either order of the corners, and one garbled case for each of these stops.

Small decisions at fast_cold
----------------------------

At fast_cold the ``quant`` bench as it stood at commit 1cfedde (40 ns
between phases, 2 ns edges, trapezoidal integration in steps of up to
5 ns) resolved +-3 mV but not +-1 mV. All 16 small decisions came out
inverted whatever the prior bit, all 8 large ones were right, and OP - ON
had the right sign (+-10.6 mV) where p1 began to fall (LR-2). We tried
the two changes that the design review proposed, in its order, on the
schematic at the three corners, with::

    signoff sim signoff/sdm_sky130.toml quant --schematic --samples 0 --at vsmall=3m
    signoff sim signoff/sdm_sky130.toml quant --schematic --samples 0 --at vsmall=1m

Each trial was a commit of its own and was reverted after its runs:

- Trial 1 (commit d33e11f): the latch tail LT and the precharge devices
  LR1 to LR4 on a new input P1DB, which the bench drives as P1B delayed
  by 10 ns, so that the latch fires after the sampling switches open.
- Trial 2 (commit f67a7ab): trial 1 with the latch inputs halved
  (``latch_in`` two fingers of 1 um by 1 um, 2 um in all).
- Trial 3 (commit 95b3cf4, the circuit and bench of commit 1cfedde):
  steps of at most 0.5 ns, with ``--at vsmall=1m --at tmax=0.5n``.

.. list-table:: Result of the nominal run, with the worst resolve time
   :header-rows: 1

   * - Run
     - tt, 3 mV / 1 mV
     - slow_hot, 3 mV / 1 mV
     - fast_cold, 3 mV / 1 mV
   * - As built (1cfedde)
     - 1 (1.52 ns) / 1 (2.12 ns)
     - 1 (3.57 ns) / 1 (3.62 ns)
     - 1 (0.82 ns) / 0, 16 of 16 inverted
   * - Trial 1, strobe 10 ns later
     - 1 (11.52 ns) / 1 (12.12 ns)
     - 1 (13.56 ns) / 1 (13.62 ns)
     - 1 (10.82 ns) / 0, 16 of 16 inverted
   * - Trial 2, latch inputs halved
     - 1 (12.08 ns) / 1 (12.18 ns)
     - 1 (13.81 ns) / 1 (13.90 ns)
     - 1 (10.90 ns) / 1 (10.93 ns)
   * - Trial 3, steps of 0.5 ns
     - not run / 1 (1.73 ns)
     - not run / 1 (3.73 ns)
     - not run / 1 (0.99 ns)

The figures are from each run's ``run.log`` in
``build/signoff/sdm_sky130.sim.quant/spec/quant/<corner>_vsmall_<level>/``
(``<corner>_tmax_0.5n_vsmall_1m/`` for trial 3). The resolve time then
counted from the middle of p1's fall, so trials 1 and 2 include the
10 ns delay. The counts of inverted decisions come from copies of those
decks, run again with a control block that compares DOUT with the
expected bit at each deadline; the copies are not kept. The preamp gain was 10.61 at +-1 mV in every
fast_cold run.

The delayed strobe changed nothing. The halved latch inputs cleared the
symptom, and so did a finer step on the unchanged circuit, so the fault
was in the simulation. The time points of the fourth decision of the
fast_cold deck (+1 mV after -1 mV) show how. ngspice took one step of
0.64 ns across the whole regeneration of the dynamic latch, from 0.27 ns
after the middle of p1's fall, where X1 (1.21 V) was below X2 (1.35 V)
as the input's sign requires, to 0.91 ns, where LA (1.03 V) was above LB
(0.90 V). The trapezoidal rule does not damp a fast mode, and in that
step it carried the latch past its balance point, so the regeneration
finished on the wrong side. Gear integration with the same 5 ns limit,
in an edited copy of that deck, gave every decision right and a resolve
time of 0.96 ns, against 0.99 ns from trapezoidal steps of at
most 0.5 ns. Halving the latch inputs changed the node capacitances and
with them the steps that ngspice chose, which is why trial 2 passed.

The circuit is therefore unchanged, and the mend is in the bench, which
now uses Gear integration and a fine grid of time points from the start
of p1's fall to the deadline (Benches, Quantizer bench). The strobe stays
on P1B, the edge on which the sampling switches open. Edited copies of the
fast_cold, tt and slow_hot decks with Gear integration, a 20 ns gap and
5 ns edges resolved +-1 mV with the strobe on P1B and with it delayed by
5 ns or 10 ns, so a delayed strobe bought nothing that the bench could
show. The architecture note (Quantizer) asks for the strobe to be apart
from that edge; this is left to its owners, and P1DB can still be added
from p1d if the clock generator's edges show a need. The quantizer
keeps its 13 ports, so approach A (``xschem/quantizer_split.sch``) still
runs in its place with the ``-D quantizer_netlist`` command above. On the
new bench it resolved +-3 mV and +-1 mV at the three corners
(``signoff sim ... --samples 0 --corner <corner> -D quantizer_netlist=...``
on commit 3e4aedc).

At commit 3e4aedc the ``quant`` bench ran with ideal phases at the plan's
minimum of 20 ns between them, both from p2 to p1 and from p1 to p2, and
5 ns edges, ran the 24 decisions once at +-3 mV and again at +-1 mV, and
failed a decision whose DOUT or DOUTB left its band between the deadline
and the next p1. The table below is from the schematic, with ``signoff
sim signoff/sdm_sky130.toml quant --schematic --samples 0`` on that
commit (each corner's ``run.log`` in
``build/signoff/sdm_sky130.sim.quant/spec/quant/<corner>/``). The deck
then printed the +-1 mV result as ``resolved_1mv``. It now runs one
level, the stretch row ``quantizer_1mv`` runs it at ``vsmall`` = 1 mV,
and the phases come from the clock generator (Phases from the clock
generator, below).

.. list-table:: Schematic on the new bench, nominal runs
   :header-rows: 1

   * - Corner
     - ``resolved``
     - ``resolved_1mv``
     - Worst resolve time
     - Gain
     - Settled at 50 % / 75 % of p1
   * - tt
     - 1
     - 1
     - 4.01 ns
     - 12.71
     - 91.8 % / 98.1 %
   * - slow_hot
     - 1
     - 1
     - 5.83 ns
     - 13.98
     - 86.7 % / 96.3 %
   * - fast_cold
     - 1
     - 1
     - 3.33 ns
     - 10.70
     - 96.3 % / 99.4 %

The trials above were run on the schematic only. The layout was not
changed, and its figures on the new bench are in Sign-off on the layout.

Layout
------

``cells/quantizer.tcl`` stacks eight blocks, each in its own guard ring,
from the bottom up, and joins them with third-metal risers:

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Rows
   * - ``caps_quantizer``
     - C1, C2, p-tap ring
     - two MIM units side by side, their plates brought to a band of
       tracks above them
   * - ``sw_quantizer_fb``
     - F1, F2, p-tap ring
     - F1 over F2, mirrored, no dummies
   * - ``mirror_quantizer_pre_n``
     - M1, M2, MT, p-tap ring
     - M1 M2 over M2 M1, then MT MT
   * - ``sw_quantizer_n``
     - S1N to S4N, p-tap ring
     - S1N S3N S4N S2N, no dummies
   * - ``sw_quantizer_p``
     - S1P to S4P, n-well ring on AVDD
     - S1P S3P S4P S2P, no dummies
   * - ``mirror_quantizer_pre_p``
     - MD1, MD2, MC1, MC2, n-well ring on AVDD
     - MD1 MC2, MD2 MC1, MC1 MD2, MC2 MD1
   * - ``latch_quantizer_n``
     - LI, LN, LT, I1N to I4N, NAND NMOS, p-tap ring
     - LI1 LI2 LI2 LI1, then a row for each other group
   * - ``latch_quantizer_p``
     - LP, LR, I1P to I4P, NAND PMOS, n-well ring on DVDD
     - a row for each group

The storage nodes G1 and G2 hold the offset on about 140 fF, so 1 fF of
coupling from a clock that reaches one of them and not the other moves
the decision by about 13 mV. The first layout ran the G1 riser beside the
P1B riser and coupled 1.30 fF into G1 against 0.27 fF into G2; it
resolved no decision of +-3 mV of one sign at tt. The floorplan therefore
keeps G1 and G2 to the bottom of the stack: from the capacitors' band,
where the top plates' tracks lie between two ground tracks, through the
feedback switches, whose two rows mirror each other, to the gates of the
input pair. P2 is the only clock there, and its riser stands in the
middle column between G1 and G2. The two risers of every pair of nets run
over the same span, so that each sees the same wiring. In the extracted
netlist P2 now couples 0.62 fF into G1 and 0.67 fF into G2.

No riser crosses a MIM: the capacitors' tracks lie above them, at least
1.34 um (capm.11) from either unit, and the column chooser keeps every
riser clear of the third metal of the capacitor block. ON and OP are named
in the top cell, so that the ``quant`` bench reaches them under a layout
fault. The cell passes DRC, LVS against the xschem netlist and extraction
in ``signoff run signoff/sdm_sky130.toml``, and the layout check judges
the guard ring of each of its eight blocks and the end dummies of its two
matched blocks. The latch input pair (LI1 LI2 LI2 LI1) has no dummies and
its block is not named as a matched primitive, so the dummy rule does not
judge it (Layout check, Limits). The cell measures 21.2 um by 151.2 um,
3,198 um2 (``quantizer.area_um2`` of ``signoff run signoff/sdm_sky130.toml
--only drc,lvs,pex -j 2`` on commit 5979bb6). The loads' block sets the
width, so halving the loads' length took the cell from 33.0 um and
4,994 um2 on commit cb39745. The plan's budget for the quantizer is
2,000 um2, which the tall stack of narrow blocks exceeds, and a more
compact floorplan is open.

Sign-off on the layout
----------------------

This section and the next are about the preamp with one tail finger and
loads of 6.72 um and 7.905 um. The figures of the cell as it is now are in
Preamp tail headroom.

``signoff run signoff/sdm_sky130.toml --only drc,lvs,pex`` on commit
3e4aedc passed DRC, LVS and extraction for the quantizer (the ``sdm``
items are open). ``signoff run signoff/sdm_sky130.toml --only spec -j 2``
on the same commit ran the ``quant`` bench on the extracted quantizer at
the three corners and on 40 mismatch samples at each (``report.json``,
and ``spec/quant/<corner>/run.log`` and ``<corner>_sample_<n>/run.log``
beside it). The ``quantizer`` row is met at every corner. The
``quantizer_mc`` row is met with 40, 40 and 38 of 40 samples at tt,
slow_hot and fast_cold, so fast_cold sits at the row's limit of 0.95.
``tclsh benches/quant_misses.tcl build/signoff/sdm_sky130/report.json``
lists samples 30 and 31 (seeds 30 and 31) at fast_cold. Run again by
hand at +-3 mV, sample 30 read 7 of the 16 small decisions wrong and
sample 31 two, with every large decision right, so both are offsets.

.. list-table:: Extracted quantizer on the new bench
   :header-rows: 1

   * - Corner
     - +-3 mV, nominal / samples
     - +-1 mV, nominal / samples
     - Worst resolve time, nominal (samples)
     - Gain, nominal (samples)
     - Settled at 50 % / 75 % of p1
     - Hysteresis, largest in the samples
   * - tt
     - 1 / 40 of 40
     - 0 / 11 of 40
     - 10.60 ns (11.51 ns)
     - 9.00 (8.14 to 10.58)
     - 82.1 % / 94.6 %
     - 0.06 mV
   * - slow_hot
     - 1 / 40 of 40
     - 1 / 16 of 40
     - 19.67 ns (21.53 ns)
     - 9.67 (8.90 to 11.15)
     - 75.3 % / 91.5 %
     - 0.05 mV
   * - fast_cold
     - 1 / 38 of 40
     - 0 / 5 of 40
     - 7.14 ns (27.5 ns, missed)
     - 7.75 (6.94 to 9.38)
     - 89.5 % / 97.4 %
     - 0.18 mV

The resolve time counts from the start of p1's fall and has 27.5 ns
before the deadline, so the worst sample at slow_hot keeps 6 ns. The
``+-1 mV`` column is the stretch row ``quantizer_1mv``, which the
extracted quantizer misses at tt and fast_cold in the nominal run. Copies
of the tt and fast_cold nominal decks, run with one pass and the counting
control above, read every -1 mV decision as a 1 and resolved +-2 mV at
tt. At tt OP - ON just before p1 falls was -4.2 mV for -1 mV and
+13.7 mV for +1 mV, so the preamp adds about +0.5 mV referred to its
input, and the extracted latch needs more than 4.2 mV at its inputs to
decide. The schematic resolves +-1 mV at every corner, so this offset
comes from the layout. The wiring capacitance of the extracted cell
(``signoff extract signoff/sdm_sky130.toml quantizer`` on commit 7eec5b5)
is not the same on the two sides of the dynamic latch: X2 has 20.05 fF
against 18.28 fF on X1 and LB 29.09 fF against 27.40 fF on LA, X2
couples 1.60 fF to LA where X1 couples 0.45 fF to LB, and LB couples
0.67 fF to ON where LA couples 0.01 fF to OP. The heavier X2 and LB
discharge later, which favours LA falling first and DOUT = 1, the sign
of the misses. The coupling comes from the third-metal risers of LA,
LB, X1 and X2 and where they cross the other side's tracks. In trial
builds that are not kept, swapping the rows of LN1 and LN2 or listing X1
and X2 before LA and LB among the risers moved the X1 and X2 figures by
0.2 fF at most, and pairing the buffers and the precharge devices across
the two sides took LA and LB further apart (2.74 fF). Rows drawn as
mirror images, LN1 and LN2 in one row and the precharge devices in one
row, each with a dummy between the two sides, still left X2 2.86 fF
heavier than X1. The rows are therefore not the cause. In each block
the library stacks the second-metal tracks of a row's nets one above the
other, in the order in which the nets first appear from the left, and
draws every track across the whole band (``ara::route_band``). The net
on the right of a mirrored pair, X2 or LB, therefore always gets the
track further from the devices, with other neighbours than its partner's
track has. A track order that is the same for both nets of
a pair is a change to the library, and it is open.

The figures of the first sign-off of this layout, on the bench of
commit bbf1fcc (40 ns gap, 2 ns edges, trapezoidal integration), were 40
of 40 samples at every corner. The ``open_latch`` fault, which cuts
LN1's drain from LA, was caught on that bench, with the ``quantizer`` row
at 0 at every corner. On the new bench, ``signoff run
signoff/sdm_sky130.toml --only faults -j 2`` on commit ec29523 was
stopped while it ran its clean Monte Carlo, so the faults check
has no verdict. The fault's own runs had finished by then, and each
printed ``resolved = 0`` (``faults/open_latch/run/spec/quant/<corner>/run.log``).

Phases from the clock generator
-------------------------------

The ``quant`` bench now takes P1, P1B, P2 and P2B from the ``clockgen``
cell, driven by a 256 kHz CLK with 2 ns edges, and each clock output
carries the rest of its load in the modulator (Benches, Quantizer bench).
The gaps and edges are therefore the generator's at each corner, and the
resolve time counts from P1 leaving 90 %. The generator's edges take 1 ns
to 3 ns, against the 5 ns ramps of the ideal phases, so the latch is
strobed sooner after that point and the resolve times are shorter than
in the tables above.

We ran the bench on commit e5bc98e, on the schematics of both cells and
on both extracted cells::

    signoff sim signoff/sdm_sky130.toml quant --schematic --samples 0 -j 2 --out build/signoff/final_sch
    signoff sim signoff/sdm_sky130.toml quant --samples 0 -j 2 --out build/signoff/final_pex

The figures are from each run's ``run.log`` in ``spec/quant/<corner>/``
and ``spec/quant/<corner>_vsmall_1m/`` of those folders. The window runs
from the start of p1's fall to the deadline, and is 128 grid steps less
4 ns.

.. list-table:: Nominal runs on the clock generator
   :header-rows: 1

   * - Netlists
     - Corner
     - +-3 mV
     - +-1 mV
     - Worst resolve time, 3 mV
     - Gain
     - Window
   * - schematic
     - tt
     - 1
     - 1
     - 1.64 ns
     - 12.73
     - 21.0 ns
   * - schematic
     - slow_hot
     - 1
     - 1
     - 3.42 ns
     - 14.00
     - 29.3 ns
   * - schematic
     - fast_cold
     - 1
     - 1
     - 0.97 ns
     - 10.71
     - 13.9 ns
   * - extracted
     - tt
     - 1
     - 0
     - 8.94 ns
     - 8.99
     - 38.7 ns
   * - extracted
     - slow_hot
     - 1
     - 1
     - 18.52 ns
     - 9.63
     - 57.1 ns
   * - extracted
     - fast_cold
     - 1
     - 0
     - 5.30 ns
     - 7.74
     - 25.7 ns

The ``quantizer`` row is met at every corner on both. The stretch row
``quantizer_1mv`` misses at tt and fast_cold on the extracted cells, as
it did with ideal phases (Sign-off on the layout), and the gains are
within 0.05 of the ones there, so the generator has not moved the
layout's offset. At slow_hot the worst decision leaves 38.6 ns to its
deadline. The schematic of the generator gives only 13.9 ns from the
fall to the deadline at fast_cold, because its nodes have no wiring and
its gap there is 13.7 ns (Clock generator design note, Timing and
current), and the quantizer still resolves. The extracted runs are the
ones that count.

The whole Monte Carlo of the extracted cells (``signoff sim
signoff/sdm_sky130.toml quant -j 2 --out build/signoff/after_mc``, run on
commit f44a32a, which became commit e5bc98e when the branch was rebased
onto main, with the same decks and netlists) meets the ``quantizer_mc`` row
with 40 of 40 samples at each corner. Samples 30 and 31 at fast_cold,
which missed with ideal phases, now resolve, and the cause was not
studied.

.. list-table:: Extracted cells, 40 mismatch samples at each corner
   :header-rows: 1

   * - Corner
     - Resolved
     - Worst resolve time
     - Gain
     - Largest hysteresis
     - Grid step
   * - tt
     - 40 of 40
     - 10.09 ns
     - 8.34 to 10.56
     - 0.033 mV
     - 0.32 ns to 0.35 ns
   * - slow_hot
     - 40 of 40
     - 21.03 ns
     - 9.04 to 11.07
     - 0.055 mV
     - 0.45 ns to 0.50 ns
   * - fast_cold
     - 40 of 40
     - 5.98 ns
     - 7.06 to 9.40
     - 0.035 mV
     - 0.22 ns to 0.24 ns

The figures are from each sample's ``run.log`` in
``spec/quant/<corner>_sample_<n>/`` of that folder. The run took 71
minutes on two cores, and 140.5 core-minutes of user time for its 126
runs.

Preamp tail headroom
--------------------

In p2 each input device is closed from gate to drain, so the tail's drain
sits one input gate-source voltage below the preamp's outputs, and the
loads set those outputs. With one tail finger and loads of 6.72 um and
7.905 um, the ``bias`` bench found the tail 11 mV inside triode at
slow_hot, its drain at 0.108 V against a vdsat of 0.119 V (Benches, Bias
bench). The ``bias_saturation`` row asks for 50 mV at every corner, so the
preamp was changed. The tail now has two fingers, which lowers its vdsat,
and the loads have half their length, which lowers their source-gate
voltage and lifts the outputs. Both loads keep w, so the feedback factor
stays 3.36 / 3.955 = 0.850. The bias cell feeds the VBNQ diode from four
VCP units instead of two, so that the two tail fingers carry 0.5 uA
between them (Bias cell, Circuit).

Options
~~~~~~~

Each option was tried on the p2 operating point of the extracted quantizer
and bias cell as built on commit 891f518, with the inputs at VCM and VBNQ
from the bias cell. The options were edits of copies of the extracted
netlists, devices added in parallel or their lengths changed, so the
wiring is that of the old layout. Two tail fingers are fed by four VCP
units, and four tail fingers by two units into five diode levels of four
fingers. For the single changes of the tail, the input pair and the loads
and for the option taken, the same edits of the preamp replica in copies
of the ``bias`` bench decks gave the same margins to 0.02 mV. The gain is
the ``quant`` bench's nominal ``preamp_gain`` on copies of its decks of
that commit, with ideal phases and VBNQ from the bench's stand-in, and
the same quantizer netlist. These decks are scratch and are not kept.

.. list-table:: Tail margin in p2 and preamp gain, tt / slow_hot / fast_cold
   :header-rows: 1

   * - Option
     - Margin (mV)
     - Gain
   * - as built
     - 56.5 / -11.1 / 116.8
     - 9.00 / 9.67 / 7.75
   * - two tail fingers
     - 89.5 / 23.4 / 142.5
     - 9.00 / 9.70 / 7.79
   * - four tail fingers
     - 108.4 / 45.2 / 156.3
     - not run
   * - input pair of four fingers a side
     - 79.8 / 11.4 / 136.5
     - not run
   * - input devices 1 um long
     - 69.6 / -3.0 / 132.4
     - not run
   * - loads of four fingers each
     - 97.7 / 29.6 / 150.8
     - not run
   * - loads of 1.68 um fingers
     - 65.0 / -2.5 / 123.4
     - not run
   * - loads at half length
     - 104.8 / 28.4 / 167.1
     - 9.05 / 9.15 / 8.52
   * - loads at a third of their length
     - 125.0 / 51.9 / 182.7
     - 8.94 / 8.92 / 8.38
   * - loads at a quarter of their length
     - 140.1 / 70.0 / 194.1
     - 6.95 / 7.09 / 6.64
   * - tail current brought to ``ipre`` (feed of three, VBNQ diode of seven)
     - 68.4 / 0.2 / 126.9
     - not run
   * - two tail fingers, input pair of four fingers a side
     - 113.0 / 48.8 / 162.2
     - 7.72 / 8.44 / 6.62
   * - four tail fingers, input pair of four fingers a side
     - 131.9 / 71.5 / 175.9
     - 7.72 / 8.43 / 6.64
   * - two tail fingers, loads of four fingers each
     - 130.2 / 67.5 / 175.9
     - 7.64 / 8.35 / 6.40
   * - input pair and loads of four fingers each
     - 121.4 / 56.0 / 170.7
     - 6.60 / 7.32 / 5.46
   * - two tail fingers, input devices 4 um by 1 um
     - 125.1 / 59.5 / 175.8
     - 8.90 / 9.70 / 7.65
   * - two tail fingers, loads at half length (taken)
     - 137.5 / 66.2 / 192.4
     - 9.05 / 9.14 / 8.53

Of the single changes, only the loads at a third or a quarter of their
length reach 50 mV at slow_hot, the first with 1.9 mV to spare and the
second at the cost of a quarter of the gain. Wider input devices load C1
and C2 with their gates, and more load fingers add capacitance on ON and
OP, so both lower the gain at the strobe. Load fingers of 1.68 um took
12 mV off the loads' source-gate voltage at slow_hot where four fingers of
0.84 um took 54 mV, so the kit's PMOS threshold rises with the finger's
width here. Bringing the tail current down to ``ipre`` is worth 11 mV at
slow_hot. Shorter loads have less gate area and the preamp settles sooner,
which raises the gain at the strobe at fast_cold. We took two tail
fingers with loads at half length, which keep 16 mV above the row and,
of the options that reach it, the highest gain at tt and fast_cold.

On the schematic netlists, edited in the same way, the margin at slow_hot
was -5.9 mV as built, 26.7 mV with two tail fingers, 17.6 mV with the
wider input pair, 36.0 mV with four load fingers and 34.3 mV with loads at
half length, and the changed schematic gives 137.5 mV, 69.7 mV and
188.8 mV. The schematic draws a role as one instance of several fingers,
and the kit's corner shift of the threshold follows an instance's total
width (Schematics, Testbench devices and table values), so it reads a
few millivolts high at slow_hot.

Four VCP units feeding five single diode fingers give the tail 0.488 uA at
tt in these decks. Five diode levels of two fingers each, fed by two
units, gave 0.500 uA and about 3 mV less margin, but they would have added
five 2 um by 4 um fingers to the bias cell's NMOS block. The two extra
feed units fit in the PMOS block's shorter row and cost 1.7 um of height
for their tracks.

Two tail fingers with input devices of 4 um by 1 um, the same gate area,
kept the gain in the copies. The builder found no riser column for G1
with input rows 4 um wide, and built the cell only with 12 um tracks in
the preamp block. The extracted cell then gave gains of 8.70, 9.48 and
7.47 and missed +-1 mV at slow_hot as well (``signoff sim
signoff/sdm_sky130.toml quant --samples 0`` on a trial build from commit
891f518 with ideal phases, not kept), so it was not taken.

Figures
~~~~~~~

The cell as changed was run with::

    signoff sim signoff/sdm_sky130.toml quant -j 2

on commit b986eb9 (the change on the bench with ideal phases, before it
was rebased onto the clock generator's bench as commit 4e0fe48, so that
commit is not in main's history), which runs the nominal decks at +-3 mV and +-1 mV and
the 40 mismatch samples at +-3 mV at each corner (``run.log`` of each run
in ``build/signoff/sdm_sky130.sim.quant/spec/quant/``). The figures before
the change are the same command on commit 891f518. The tail margin is the
``bias`` bench's ``margin_pretail_mv`` on the same commits (``signoff sim
signoff/sdm_sky130.toml bias``).

.. list-table:: Extracted quantizer, before and after
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - tail margin in p2 (mV)
     - 56.5, 137.5
     - -11.1, 66.2
     - 116.8, 192.3
   * - +-3 mV, nominal
     - 1, 1
     - 1, 1
     - 1, 1
   * - +-3 mV, samples resolved of 40
     - 40, 40
     - 40, 40
     - 38, 39
   * - +-1 mV, nominal
     - 0, 0
     - 1, 0
     - 0, 0
   * - worst resolve time, nominal (ns)
     - 10.60, 8.99
     - 19.67, 15.00
     - 7.14, 6.46
   * - worst resolve time, samples (ns)
     - 11.51, 10.25
     - 21.53, 16.12
     - missed, missed
   * - gain, nominal
     - 9.00, 9.07
     - 9.67, 9.20
     - 7.75, 8.52
   * - gain, samples
     - 8.14 to 10.58, 7.04 to 11.20
     - 8.90 to 11.15, 7.32 to 11.02
     - 6.94 to 9.38, 6.34 to 11.05
   * - settled at 50 % / 75 % of p1, nominal
     - 82.1 / 94.6, 93.3 / 98.7
     - 75.3 / 91.5, 90.2 / 97.8
     - 89.5 / 97.4, 96.2 / 99.4
   * - largest hysteresis in the samples (mV)
     - 0.06, 0.02
     - 0.05, 0.01
     - 0.18, 0.07

These runs used the bench's ideal phases. The ``.ci/run`` of commit
fc87177, with the phases from the extracted ``clockgen`` (Phases from the
clock generator), met ``quantizer_mc`` with 40 of 40 samples at every
corner and the ``quantizer`` row at every corner, and missed
``quantizer_1mv`` at all three.

With the ideal phases the ``quantizer`` row is met at every corner and
``quantizer_mc`` with one sample more at fast_cold, where sample 37 (seed 37) now misses and samples
30 and 31 resolve. Sample 37 reads every -3 mV decision as a 1 with
-10 mV of OP - ON at the strobe, and every large decision right, so it
is an offset. The preamp settles sooner, and every resolve time is
shorter. With the extracted bias cell in place of the bench's stand-in
bias (``make study-bias BIAS_BENCHES=quant`` on commit c9f2f9e, the same change before the rebase), the
nominal runs resolved +-3 mV at every corner with gains of 9.08, 9.22 and
8.52 and missed +-1 mV at every corner, as with the stand-in.

On commit b986eb9 ``signoff run signoff/sdm_sky130.toml --only
drc,lvs,pex -j 2`` passed DRC, LVS (60 devices and 13 ports) and
extraction (475 fF of wiring) for the quantizer, and ``make
check-layout`` passed.

The stretch row ``quantizer_1mv`` is now missed at slow_hot too. There the
-1 mV decisions reach the latch as -5.1 mV of OP - ON, where they reached
it as -5.4 mV before, because the gain at slow_hot fell from 9.67 to 9.20.
The latch's offset from the layout, which already makes tt and fast_cold
miss (Sign-off on the layout), lies between the two at slow_hot, so the
pass there was narrow before. Of the other options that reach 50 mV, four
tail fingers with the wider input pair missed it in the copies, and two
tail fingers with 4 um by 1 um input devices resolved it in the copies
but missed it on their own layout (Options).
