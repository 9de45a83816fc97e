Bias cell
=========

The bias cell ``bias`` turns the off-chip reference current IBIAS
(0.5 uA, flowing into the pin) into the gate voltages of both OTAs, the
quantizer's preamp tail and the reference of the switched-capacitor
common-mode network. IBIAS flows through the pass device MPASS into the
NMOS diode MREF, whose gate is VBN. Every other branch is a mirror of VBN
or of VCP, and every mirror ratio is a ratio of finger counts of one unit
device with the w and l of the device it biases. A diode that must run at
a lower current density than its unit is drawn as a series stack of n
fingers with the gates tied, which carries 1/n of one finger's current at
the same gate voltage.

.. list-table:: Ports, in netlist order
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - IBIAS
     - in
     - reference current into the block, 0.5 uA
   * - VBN
     - out
     - gate of both OTA tails (``ota`` role ``tail``)
   * - VBP
     - out
     - gate of the OTAs' folding sources (``ota`` role ``psource``)
   * - VCN
     - out
     - gate of the OTAs' NMOS cascodes (``ota`` role ``ncasc``)
   * - VCP
     - out
     - gate of the OTAs' PMOS cascodes (``ota`` role ``pcasc``)
   * - VBNQ
     - out
     - gate of the preamp tail (``quantizer`` role ``tail``)
   * - CMREF
     - out
     - reference of the common-mode network, the CMC voltage at which the
       OTA outputs sit at VCM
   * - AVDD, VSS
     - inout
     - supply and ground. VSS is the only net that taps the substrate

Circuit
-------

Every size is in the ``bias`` dictionary of ``kits/<kit>/sizes.tcl``,
which the schematic and the layout both read. A role gives one device's
unit, and ``stacks`` gives the number of devices in each series stack.

.. list-table:: SKY130 units (one finger's w and l)
   :header-rows: 1

   * - Role
     - Type
     - w (um)
     - l (um)
     - Unit of
   * - ``pass``, ``ref``, ``nsource``
     - n
     - 2
     - 2
     - a finger of the OTA tail
   * - ``vbp_diode``
     - p
     - 8
     - 8
     - a finger of an OTA folding source
   * - ``cmref_diode``
     - n
     - 4
     - 12
     - a finger of an OTA sink
   * - ``vbnq_diode``
     - n
     - 2
     - 4
     - the preamp tail
   * - ``vcn_diode``
     - n
     - 0.42
     - 8
     - the VCN diode
   * - ``vcp_unit``
     - p
     - 0.42
     - 4.5
     - the VCP diode and the currents it mirrors

The branches are these:

- MREF is four devices in series, each of five fingers in parallel. The
  five fingers share 0.5 uA, and the four levels in series bring each
  finger to the density of a tail finger at 0.4 uA, so VBN sets 0.8 uA in
  each OTA tail.
- MPASS has its gate on AVDD and joins IBIAS to VBN without a drop worth
  noting (4 mV at tt). It is there because IBIAS and VBN must be nets of
  their own.
- MSP, a stack of four tail fingers, sinks 0.1 uA from the VBP diode MDP,
  a stack of five source fingers. Each source finger then carries 0.5 uA,
  so each folding source carries 1.0 uA (``isource``).
- MSC, a stack of eight tail fingers, sinks 0.05 uA from the VCP diode
  MDC, a stack of four ``vcp_unit`` devices. Stacks of the same unit with
  their gates on VCP feed the NMOS diodes: MFQ (four, 0.05 uA) feeds the
  VBNQ diode MDQ (five preamp tail fingers, so that each of the preamp
  tail's two fingers is set to 0.25 uA and the tail to 0.5 uA), MFM
  (three, 0.067 uA) feeds the CMREF diode MDM (four sink
  fingers) and MFN (four, 0.05 uA) feeds the VCN diode MDN (five
  ``vcn_diode`` devices).

The OTA's cascodes run in weak inversion, so the voltage across a sink or
source is the difference between the cascode bias and the cascode's own
gate-source voltage. VCN and VCP come from diodes at a much higher current
density than the cascodes, and the stack counts set that difference to
about ``vmargin_n`` and ``vmargin_p`` at tt. In a trial against the
cascodes of the ``ota`` bench's stand-in, with stacks of 0.5 um by 2 um
devices, a replica of the cascode on top of a triode device (the usual
wide-swing arrangement) gave the same margins as a single diode within
2 mV at all three corners, so the single diode was kept.

The margins grow with temperature, because the weak-inversion cascode
loses more gate voltage than the dense diode. The length of ``vcp_unit``
therefore trades the source's margin at fast_cold against the OTA's swing
at slow_hot, which the PMOS side limits. In trials with a
hand-written netlist of this circuit, 5 um took the swing at slow_hot to
+-0.885 V, and 4 um left the source 0.148 V at fast_cold against a
saturation voltage of about 0.10 V. We took 4.5 um.

CMREF is the CMC voltage at which each sink carries its source's current
less half the tail. As drawn the sinks carry 0.568 uA at tt, less than the
table's ``isource - itail/2`` (0.6 uA), because the source loses 4 % to its
low drain voltage and the tail 2 %. The CMREF diode also sits at 0.6 V
where the sinks sit at 0.2 V. Three feeding devices and four sink fingers
(0.267 uA a finger) leave CMC within 6.1 mV of CMREF at every corner. In
the same trials two and three (0.3 uA a finger) left it up to 8.8 mV
away.

.. list-table:: Branches at tt (schematic operating point)
   :header-rows: 1

   * - Branch
     - Devices
     - Ratio by finger count
     - Current (uA)
   * - IBIAS diode
     - MPASS, MREF (4 levels of 5)
     - 5/4 of a tail finger
     - 0.500
   * - VBP
     - MSP (4), MDP (5)
     - 1/4 of a tail finger, 5 source fingers
     - 0.100
   * - VCP
     - MSC (8), MDC (4)
     - 1/8 of a tail finger
     - 0.050
   * - VBNQ
     - MFQ (4), MDQ (5)
     - 4/4 of the VCP branch, 5 preamp tail fingers
     - 0.050
   * - CMREF
     - MFM (3), MDM (4)
     - 4/3 of the VCP branch, 4 sink fingers
     - 0.068
   * - VCN
     - MFN (4), MDN (5)
     - 4/4 of the VCP branch
     - 0.050

Current budget
--------------

By hand, the branches take 0.1 + 0.05 + 0.05 + 0.067 + 0.05 = 0.317 uA from
AVDD, and with IBIAS the cell takes 0.817 uA against the budget line "bias
branches with IBIAS" of 1.0 uA. Every branch is a ratio of IBIAS, so the
total hardly moves with the corner. The ``bias`` bench gives 0.819 uA at
tt and slow_hot and 0.820 uA at fast_cold on the extracted cell, and
0.810 uA and 0.832 uA at slow_hot and fast_cold on the schematic
(``signoff sim signoff/sdm_sky130.toml bias``, and with ``--schematic``,
on commit 5979bb6).

Margins and currents with two OTAs
----------------------------------

The figures below come from the operating point of a scratch deck, which
is not kept. It holds the bias cell, with IBIAS from a 0.5 uA source,
driving two OTAs whose inputs sit at VCM and whose output common mode is
held at VCM by the ``ota`` bench's controlled source on CMC. The netlists
are those that ``make`` and ``signoff extract signoff/sdm_sky130.toml``
wrote on commit ce9918c. The saturation voltage is the model's vdsat of
one finger. The source/tail ratio must stay at least 1.2 (aralayout
architecture, OTA).

.. list-table:: Extracted bias cell and OTA
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - tail (uA)
     - 0.783
     - 0.775
     - 0.785
   * - each source (uA)
     - 0.960
     - 0.938
     - 0.990
   * - each sink (uA)
     - 0.568
     - 0.550
     - 0.598
   * - source / tail
     - 1.226
     - 1.210
     - 1.262
   * - across each sink, vdsat (V)
     - 0.197, 0.090
     - 0.245, 0.105
     - 0.147, 0.071
   * - across each source, vdsat (V)
     - 0.229, 0.115
     - 0.285, 0.127
     - 0.161, 0.100
   * - CMC needed less CMREF (mV)
     - +2.7
     - +0.2
     - +6.1
   * - preamp tail at 0.4 V (uA)
     - 0.549
     - 0.552
     - 0.540
   * - VBN, IBIAS pin (V)
     - 0.592, 0.596
     - 0.569, 0.576
     - 0.623, 0.626

Against the sizing table's ``vmargin_n`` (0.2 V) and ``vmargin_p``
(0.25 V), the sinks keep 0.197 V at tt and the sources 0.229 V. At
slow_hot the two margins are 0.045 V and 0.035 V larger, and at
fast_cold 0.053 V and 0.089 V smaller, where the source still keeps 61 mV
above its saturation voltage.

The CMC row is the offset that the common-mode network will see. With the
network's capacitors holding CMREF less VCM, CMC settles at CMREF plus the
output common-mode error, so that error equals the figure above. With CMC
tied straight to CMREF and no loop, the outputs run to 1.65 V at tt,
because the sinks' gate sets their common mode with a gain of several
thousand. That reading says nothing about CMREF.

On that commit the preamp tail was one finger, fed by two VCP units, and
carried 10 % more than ``ipre``, because a stack of five fingers at
0.1 uA is not quite one finger at 0.5 uA in the kit's model. The tail is
now two fingers fed by four units (Preamp tail). The schematic gives
the same figures at tt. At slow_hot it gives 0.766 uA
in the tail, 0.911 uA in each source and a ratio of 1.189, because the
kit's corner shift of the threshold is computed from an instance's total
width, and the schematic draws the OTA's tail and sources as one instance
of several fingers each, where the layout has single fingers. The layout
is what signoff simulates.

The OTA with the bias cell
--------------------------

We also ran copies of the ``ota`` and ``ota_step`` bench decks that
``signoff sim signoff/sdm_sky130.toml ota`` and ``ota_step`` wrote on
commit ce9918c, with the stand-in bias replaced by the extracted bias cell.
The benches' own figures, with their stand-in bias, are those of the
Integrator OTA document, and ``signoff sim`` gave them again on this
commit, unchanged, at all three corners. ``make study-bias`` now writes
such copies from the built decks and runs them, and its figures are in
the Integrator OTA document (Run on the bias cell).

.. list-table:: Extracted OTA biased by the extracted bias cell
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - DC gain (dB)
     - 75.58
     - 76.53
     - 71.11
   * - swing, each edge (V)
     - +-1.201
     - +-0.907
     - +-1.482
   * - unity-gain frequency (MHz)
     - 2.39
     - 2.00
     - 2.93
   * - phase margin (degrees)
     - 77.8
     - 79.1
     - 75.2
   * - slew rate as integrator 1 (V/us)
     - 1.174
     - 1.151
     - 1.176
   * - settling to 0.1 % as integrator 1 (us)
     - 1.308
     - 1.503
     - 1.156

The gain stays above 60 dB and the swing above the +-0.88 V that 1.6 FS
plus 10 % needs. At slow_hot the swing is 0.047 V narrower than with the
bench's stand-in, because the source keeps 0.285 V instead of 0.25 V.

We kept the OTA's tail as it is. Drawn as eight fingers of 0.5 um by
2 um, it would have let IBIAS set VBN with five such fingers. In a trial
on commit 9424b5b the extracted OTA then gave 0.986 V/us of slew at
slow_hot in the ``ota_step`` bench, against the slew row's 1 V/us. The
bench's stand-in diode is one instance of eight fingers, 4 um wide in
total, and the kit's corner shift of the threshold for a 4 um instance is
about 7 mV smaller at slow_hot than for the layout's 0.5 um fingers, so
the tail ran low (the ``ota`` bench's unity-gain frequency at slow_hot
fell from 1.96 MHz to 1.71 MHz). With eight single-finger diodes in the
stand-in the same deck gave 1.120 V/us.

Preamp tail
-----------

The quantizer's preamp tail is two fingers of the ``vbnq_diode`` unit.
MDQ, five fingers in series at 0.05 uA, stands for one finger at 0.25 uA,
so each tail finger is set to 0.25 uA. In the ``bias`` bench on commit
5979bb6 the tail carries 0.493 uA, 0.485 uA and 0.491 uA at tt, slow_hot
and fast_cold and keeps 137.5 mV, 66.2 mV and 192.3 mV above its
saturation voltage in p2 (Benches, Bias bench). Its drain voltage is set
by the quantizer's input pair and loads, not by this cell, and the
quantizer document (Preamp tail headroom) gives the options that were
tried to raise it. With two fingers the tail's vdsat fell from 0.101 V,
0.119 V and 0.079 V to 0.076 V, 0.090 V and 0.060 V.

Layout
------

``cells/bias.tcl`` stacks three blocks, each in its own guard ring, and
joins them with third-metal risers. Each stack of single-finger devices
lies in one row, so that its inner nodes are local nets (Layout library,
Matched devices). The diffusion that two neighbouring fingers share joins
such a node, and it takes no track. The CMREF diode is the exception. A
row of its six 12 um gates would be 74 um long, so it is split over two
rows, and its middle node DM2 keeps a track. The inner nodes of MREF join
five fingers in parallel and keep their tracks too.

Every row ends in a dummy finger. A further dummy with its gate on VSS
stands between VCP and VBNQ in the second NMOS row, so that MSP, MSC and
MDQ share one row. The schematic holds all these dummies, so that LVS
compares them.

.. list-table:: Blocks, from the bottom
   :header-rows: 1

   * - Cell
     - Ring
     - Rows, from the bottom
   * - ``mirror_bias_cmref``
     - p-tap
     - MDM1 MDM2, then MDM3 MDM4
   * - ``mirror_bias_n``
     - p-tap
     - MPASS and MREF1 to MREF4, then MSP1 to MSP4 and MSC8 to MSC1, a
       dummy and MDQ1 to MDQ5, then MDN1 to MDN5
   * - ``mirror_bias_p``
     - n-well on AVDD
     - MDP1 to MDP5, then MDC1 to MDC4 and MFN4 to MFN1, then MFQ1 to
       MFQ4 and MFM3 to MFM1

No block is taller than 22 um, so no diffusion lies more than 15 um from
its ring (LU.2 and LU.3). The PMOS block is the only one in an n-well, so
the blocks stand 0.27 um apart, the tap spacing.

The cell measures 60.9 um by 60.0 um, 3,653 um2 (``bias.area_um2`` of
``signoff run signoff/sdm_sky130.toml --only drc,lvs,pex -j 2`` on commit
0640e3b, and the same on commit 5979bb6). The two feed units that MFQ
gained for the preamp tail's second finger fit in the PMOS block's third
row, which is still shorter than the second, and their inner nodes are
local. With two rows a stack and a track on every node it measured
51.7 um by 115.3 um, 5,959 um2, on commit ce9918c. The plan's 1,500 um2
for the bias is still not met. The gates alone, dummies included, cover
1,084 um2, of which the VBP diode's seven 8 um by 8 um gates take 448 um2
and the CMREF diode's six 4 um by 12 um gates 288 um2.

Most of the rest is second-metal tracks, and these are drawn at 0.84 um
pitch, twice the 0.42 um that the track width and the second-metal spacing
need, because ``ara::route_band`` numbers the tracks by the length of a
dictionary, which holds two list elements for each track. In a trial on
commit 0640e3b with the count fixed (not kept), the same signoff run gave
2,962 um2 for the bias cell and passed DRC, LVS and extraction for the
OTA, the quantizer, the clock generator and the bias cell. The fix moves
every layout of the library, so it is left open.

Sign-off
--------

On commit 5979bb6, ``signoff run signoff/sdm_sky130.toml --only
drc,lvs,pex -j 2`` passed DRC, LVS against the xschem netlist and
extraction for the bias cell (the ``sdm`` items are open). LVS matched 68
devices and 9 ports, and extraction found 481 fF of wiring capacitance.
``make check-layout`` judged the ring and the end dummies of each of the
cell's three blocks, and ``make unit`` on the same commit ran 564 tests
with the 7 listed misses and no other failure. ``signoff sim
signoff/sdm_sky130.toml bias`` met the bias bench's four rows at every
corner (Bias bench, Results on SKY130). On commit 0640e3b, before the
preamp tail's change, the redrawn cell had moved the bench's figures from
those of the earlier layout by at most 0.015 us in the start-up time,
0.0001 uA in a current and 0.01 mV in a voltage or margin.

``tests/bias.test`` checks that each mirror unit has the w
and l of the device it biases and that the finger counts and stacks give
0.8 uA in the tail, 1.0 uA in each source and 0.5 uA in the preamp tail,
and it refuses a missing, zero or fractional stack count and a row of two
widths. It also requires that, of the stacks' inner nodes, only DM2 and
those of MREF keep a track. ``tests/schematic.test`` compares the netlist that ``make``
writes with ``tests/cases/bias.spice``, written from the branches above,
and names a missing role.
