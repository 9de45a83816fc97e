Layout library
==============

The library (``lib/``, package ``aralayout``) paints layouts in Magic from a
kit table and writes the SPICE subcircuit of each primitive beside its
layout. The kit table ``kits/<kit>/rules.tcl`` holds every Magic layer name,
rule, device model and the manufacturing grid as data, so the same code draws
every kit. The library works in whole grid steps: a length that is not on
the kit's grid is an error, never rounded. A kit with no table stops the
build with a message naming the missing table.

The build takes the kit from ``ARA_KIT``, which the Makefile sets from
``KIT``, and stops with a message naming ``ARA_KIT`` when it is unset or
empty. ``ara::kit_load`` refuses a table that lacks any key of
``ara::required`` in ``lib/kit.tcl`` and names the key. That list holds
every key that the library, the benches and the layout check read, so a
new kit table must set them all, the MIM capacitance per area and per
length of edge (``device(mim,carea)`` in F/um2 and ``device(mim,cperim)``
in F/um) included. The unit tests take each key out of the SKY130 table in
turn and expect the refusal, and they scan the sources for kit keys that
the list lacks. Their made-up kit tables are all named ``nokit``, one
folder each under ``tests/cases/kits/``.

Primitives return a fragment, a dictionary of shapes, pins, tracks and
devices. ``ara::emit`` paints it into a Magic cell and writes
``build/<kit>/gds/<cell>.gds``, ``build/<kit>/mag/<cell>.mag`` and
``build/<kit>/spice/<cell>.spice``. It returns what the block's user needs:
the bounding box, the ports in netlist order, each pin with its layer and
rectangle in um, and the devices.

Drawing
-------

A finger row is one diffusion of MOS fingers. Neighbouring fingers share a
source or drain, and the row turns each finger so that they do. Every
source/drain column carries a contact strip, li, mcon and a first-metal stub
downwards; every gate carries a poly contact and a first-metal stub upwards.
Short gates widen the source/drain columns so that neighbouring poly
contacts keep their spacing.

Dummy fingers sit at both ends of a row (one by default). A dummy's gate and
outer diffusion are tied to the rail, which is the bulk net unless another
is given, and its inner diffusion is shared with the end device. The dummy
is therefore an off transistor from the end net to the rail and appears in
the netlist.

A ``-`` in a row's pattern places a dummy between two fingers, with its
gate on the rail and the length of the finger on its left. Each of its
sides takes the net of the finger beside it, and a finger turns its drain
towards such a dummy where the row allows. The dummies between one pair of
nets form one device in the netlist, ``DI`` and the row's number. This
keeps the drains of unlike nets apart within one diffusion.

A device may have a gate length of its own within a row, so that a
cascode can share its diffusion with the source or sink below it; each
column is then as wide as the shorter of the gates beside it needs.

Each stub is carried to a second-metal track of its net, one track per net,
below the row for sources and drains and above it for gates. A local net
of a stack (Matched devices) has neither stub nor track. Rows are
stacked with every other row mirrored, so that the gate tracks of a pair of
rows face each other. A net with tracks in several rows is joined by a
first-metal column at the left. Ports are labelled on their first track.
Tracks are as wide as the larger of the vias to the first and third metal,
so that a cell built from primitives can reach any track from above.

Guard rings are closed tap bands with a contact strip, li and first metal
all the way round. Tracks of a ring's net are carried onto the ring at both
ends. The ring kinds are:

.. list-table::
   :header-rows: 1

   * - Kind
     - Ring
     - Use
   * - ``ptap``
     - p-tap ring on the substrate
     - NMOS devices; its net is the substrate net
   * - ``nwell``
     - n-tap ring in an n-well that covers everything inside it
     - PMOS devices; its net biases the well
   * - ``ntap``
     - n-tap ring in an n-well ring of its own
     - outer collector ring around a p-tap ring

VSS is the only net that taps the substrate.

Each ring is placed by the kit table's distances, measured from what the
fragment already holds, earlier rings included. Every layer but the n-well
keeps the largest of the tap-to-diffusion, li, first-metal and
poly-to-diffusion spacings from the ring's tap band. On top of that, each
kind keeps these distances from the layers inside it:

.. list-table::
   :header-rows: 1

   * - Ring
     - From
     - Distance to the tap band
     - On SKY130 (um)
   * - ``ptap``
     - n-well
     - ``nwell,ptap_space``
     - 0.13
   * - ``ptap``
     - diffusion and taps
     - ``tap,diff_space``
     - 0.27
   * - ``ntap``
     - p-tap
     - ``nwell,ptap_space`` + ``nwell,ntap_enc``
     - 0.31
   * - ``ntap``
     - n-diffusion
     - ``nwell,ndiff_space`` + ``nwell,ntap_enc``
     - 0.52
   * - ``ntap``
     - n-well
     - ``nwell,space`` + ``nwell,ntap_enc``
     - 1.45

The n-well of an ``ntap`` ring reaches inwards by ``nwell,ntap_enc`` and
stays a well of its own, because a well inside it may be biased from
another net. An ``nwell`` ring fills its inside with n-well, so it is
refused around n-diffusion, p-tap or an n-well, and it can only be the
innermost ring. A first-metal track is never carried across an inner ring
of another net, which it would short, and the procedure stops instead.

``ara::ringed`` puts any primitive inside further rings. It takes the
primitive's procedure and parameters (``inner``) and the ring kinds and
nets from the inside out. The cell ``dpair_n_collector`` is the
``dpair_n_abba`` pair inside an n-tap collector ring on VDD::

    ringed {inner {diffpair {type n w 2 l 0.5 fingers 2 rows 1}} kinds {ntap} nets {VDD}}

``tests/rings.test`` draws a ``ptap`` and an ``ntap`` ring around each kind
of primitive (NMOS and PMOS pairs, a mirror, a transmission gate, each
guarded-device style, a capacitor array and matched PMOS devices) and
requires Magic's ``drc(full)`` style to find nothing. That style is clean
on every layout that ``make`` builds, so no rule is left out. For each
distance in the table, a ring drawn one grid step nearer must break the
rule that sets it (for the ``ptap`` ring's 0.27 um, against another p-tap
ring). An ``nwell`` ring around each of these primitives must be refused.

Differential pair
-----------------

``ara::diffpair`` draws a common-centroid pair. Each row holds the same
number of fingers of each side in ABBA order, the next row BAAB, so the
finger count per side and row must be even. NMOS pairs sit in a ``ptap``
ring, PMOS pairs in an ``nwell`` ring.

Both drains see the same junction area and the same neighbours with any
row and finger count, and every row ends on TAIL, shared with the end
dummies. With a multiple of four fingers a side in a row, each letter of
ABBA is two fingers that share their drain, and no dummy is needed inside
the row::

    TAIL A DP A TAIL B DN B TAIL B DN B TAIL A DP A TAIL

With two fingers a side in a row (``dpair_n_abba``, ``dpair_p_2row`` and
the OTA's pair), a drain cannot be shared within one side, so every finger
has a drain column of its own, two fingers share each TAIL column, and a
dummy with its gate on the rail stands between each DP and DN drain::

    TAIL A DP x DN B TAIL B DN x DP A TAIL        (x: dummy on the rail)

A drain column needs a dummy beside it once it is neither shared nor at a
row end, and one dummy can serve two drains, so such a row with n fingers
a side needs at least n dummies between its drains, and the pair uses
exactly n. A row whose count is even but no multiple of four takes this
second arrangement too.

Each dummy between the drains is an off transistor from DP to DN. In the
OTA it joins the folding nodes F1 and F2. At slow_hot (ss, 85 C), one
5 um / 2 um finger of the OTA's pair with gate and bulk on VSS conducts at
most 0.47 pS between its sides, with the node at 0.2 V, and less than
2e-18 S with the node at 0.6 V or above. The folding node's own
conductance there is about 290 nS (1/3.46 MOhm, from LR-6 of the review of
the first blocks on SKY130), so the leakage is negligible. The ngspice
deck ``tests/cases/pair_dummy_leak.spice`` gives the conductance both as
the model's gds and as the difference of two currents 10 mV apart, which
agree within 3 % wherever the model gives more than 1e-25 S. The test
``pair-dummy-leak`` of ``make unit`` runs it, requires less than 0.29 nS,
and leaves ngspice's output in ``build/test/leak/run.log``, which printed
the figures above on commit fa4f182.

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Meaning
     - Default
   * - ``type``
     - ``n`` or ``p``
     - required
   * - ``w``, ``l``
     - width and length of one finger in um
     - required
   * - ``fingers``
     - fingers of each side
     - required
   * - ``rows``
     - rows the fingers are spread over
     - 1
   * - ``dummies``
     - dummy fingers at each end of each row
     - 1
   * - ``inp`` ... ``bulk``
     - net names of the ports
     - as below

.. list-table:: Ports, in netlist order
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - INP
     - met2
     - gate of M1
   * - INN
     - met2
     - gate of M2
   * - DP
     - met2
     - drain of M1
   * - DN
     - met2
     - drain of M2
   * - TAIL
     - met2
     - common source
   * - VSS or VDD
     - met1
     - bulk and guard ring (VSS for NMOS, VDD for PMOS)

Guarded device
--------------

``ara::guarded_device`` draws one transistor (ports D, G and S on met2)
inside a ring of style ``ptap`` (NMOS, ring VSS), ``ntap`` (PMOS in an
n-tap ring in n-well, ring VDD) or ``double`` (NMOS in a p-tap ring VSS
inside an n-tap ring VDD). In the double ring, VDD only ties the outer well.

Matched devices
---------------

``ara::matched`` is the general block: devices with their d, g and s nets
(and a gate length where it differs), the finger pattern of each row, and
the nets to label as ports. Rows alternate in orientation as in the pair,
with dummies at the ends and a guard ring of the type's kind. The mirror
is a case of it, and the OTA builds its blocks from it.

The inner nodes of a series stack need no track when the fingers on both
sides share their diffusion. The parameter ``local`` lists such nets. A
local net's column keeps its contact strip and li, but has no first metal,
no stub and no track, so the diffusion is its only connection. The
procedure refuses, with a message that names the net, a local net that is
not exactly one column of one row with a finger on each side (an end
dummy or a ``-`` dummy does not count), that is a gate, a port or the
bulk, or that the devices of another row use. A stack of three fingers
from OUT to VSS is written::

    matched {type n w 1 l 1 rows {{A B C}} ports {OUT G} local {X1 X2}
             devices {A {d OUT g G s X1} B {d X1 g G s X2} C {d X2 g G s VSS}}}

``tests/primitives.test`` compares its netlist with
``tests/cases/stack_local.spice`` and checks each refusal,
``tests/rings.test`` requires a 0.42 um wide version to be clean in
``drc(full)`` inside either ring, and ``tests/drawn.test`` requires Magic
to extract it as three transistors in series.

Current mirror
--------------

``ara::mirror`` draws a diode-connected reference R and any number of
outputs, each with its net and its ratio to R. The parameter ``rows`` gives
the finger pattern of each row (rows alternate in orientation as in the
pair), so the common-centroid placement is written out with the sizes; the
procedure refuses a pattern whose finger counts do not give the ratios.
Neighbouring fingers of different devices can only share their source, so
in a row each device's fingers stand in adjacent pairs, except at the row
ends. NMOS mirrors sit in a ``ptap`` ring with their sources on VSS, PMOS
mirrors in an ``nwell`` ring with their sources on VDD (``source`` gives
another net). Ports: the reference net (IN), the output nets in the order
given, and the bulk.

Every output needs a net of its own. An output on the reference net, on
the source net or on the bulk, or on the net of another output, is refused
with a message that names the parameter ``outputs`` and the output.

Transmission gate
-----------------

``ara::tgate`` draws an NMOS switch on CLK in a p-tap ring below a PMOS
switch on CLKB in an n-well ring, joined at A and B by first-metal columns
outside both rings. ``wn``, ``wp`` and ``ln``, ``lp`` size one finger
(lengths default to the kit minimum) and ``fingers`` sets the count. With
``half_dummies 1`` a two-finger switch gets a shorted one-finger dummy on
each of its sides, driven by the other clock, to take up the channel charge
that the switch releases. Ports: A, B, CLK, CLKB, VSS and VDD.

Capacitor array
---------------

``ara::caparray`` draws MIM unit capacitors of side ``unit`` on a grid
given by ``map``, one string per row from the top and one group letter per
site, inside a ring of dummy units and a p-tap ring. The top plates of all
active units form the common plate TOP, which the integrator's summing node
faces; each group's bottom plates form the port of its letter. The dummies
have both plates on VSS.

The unit pitch is set by the rule that keeps other third-metal shapes
1.34 um from a MIM (capm.11), which every bottom plate is to its
neighbours: 9.48 um across and 9.745 um up for an 8 um unit, the second
holding the tab below each plate. Every unit, dummy or active, has the
same tab, via and second-metal stub down across the row's first-metal
buses, so the wiring that touches a bottom plate is the same for each unit.
The top plates are joined by fourth-metal straps between active units
only; the dummy ring has its own straps, taken down to VSS beside the
right-hand column. Ports: TOP, the groups in letter order, and VSS.

Cells from primitives
---------------------

A larger cell places each primitive as an instance (``ara::place``), so
that its cell name stays visible to the layout check. The OTA, the
quantizer and the bias cell stack their blocks one above the other, each
centred on the cell's middle (``ara::stack``), and join them with
third-metal risers (``ara::riser``). A riser drops onto a second-metal
track by a via, or onto a guard ring's first metal by a via stack.
``ara::risers`` draws the risers of a whole cell in the columns that
``ara::riser_columns`` chooses: a pair of nets stands mirrored
about the cell's middle, the others as near the middle as they fit, and a
riser keeps a pitch from every other whose span it overlaps. Those with the
least room choose first, so the cell follows changes of size in the
sizing table.

Adding a cell
-------------

A primitive cell is one entry of the ``prims`` list in the kit's sizing
table: the cell name, then the procedure and its parameters. The cell name
tells the layout check what to judge, so a matched pair or mirror takes the
prefix ``dpair_`` or ``mirror_`` and a capacitor array ``caparray_``. We
added ``dpair_n_collector`` this way. The entry in
``kits/sky130/sizes.tcl`` is::

    dpair_n_collector {ringed {inner {diffpair {type n w 2 l 0.5 fingers 2 rows 1}}
                               kinds {ntap} nets {VDD}}}

Then:

1. ``make prims`` runs ``cells/build.tcl`` in Magic with
   ``ARA_CELLS=prims``. Its builder ``build_prims`` (``cells/prims.tcl``)
   draws every entry of the list and writes the cell's GDS, .mag and the
   netlist that LVS compares it with. A parameter out of range stops the
   build with a message that names the primitive and the parameter.
2. ``make check-layout`` judges the new layout with every other in
   ``build/<kit>/gds/`` (Layout check). Here the inner p-tap ring and the
   pair's end dummies are judged; the n-tap collector ring encloses no
   PMOS and is not.
3. The cell name goes into the ``cells`` list of
   ``signoff/prims_<kit>.toml``, and ``signoff run
   signoff/prims_<kit>.toml`` takes it through DRC, LVS and extraction.
   signoff judges only the cells that its configuration lists.
4. A unit test of any new parameter or error goes into ``tests/``.

A block built from primitives, such as the OTA, has a builder of its own,
``cells/<name>.tcl`` with a procedure ``build_<name>``, which reads its
dictionary of the sizing table. The Makefile runs it with
``ARA_CELLS=<name>`` in a Magic of its own, through a target
``build/<kit>/<name>.done`` that ``all`` and ``check-layout`` depend on,
and the cell goes into the ``cells`` list of ``signoff/sdm_<kit>.toml``
with its xschem schematic as the netlist.

Adding a kit
------------

A kit is a folder ``kits/<kit>/`` with two tables:

- ``rules.tcl`` sets the arrays ``kit``, ``layer``, ``rule``, ``device``
  and ``stack``. ``ara::kit_load`` refuses a table that lacks any key of
  ``ara::required`` in ``lib/kit.tcl`` and names it. ``kit(magicrc)`` is
  the Magic start-up file under ``PDK_ROOT`` and ``kit(magic_tech)`` the
  technology that it loads. The layer keys map the library's layers to
  Magic layer names, the rule keys give widths, spacings and enclosures in
  um on ``kit(grid)``, and the device keys give the model names, least
  sizes, instance prefix, finger parameter and the MIM capacitance.
- ``sizes.tcl`` holds the ``prims`` list and the dictionaries of the
  blocks (``modulator``, ``ota``, ``quantizer``), which the builders and
  the xschem symbols read.

``make KIT=<kit>`` then builds every layout and netlist into
``build/<kit>/``, and ``make KIT=<kit> test`` checks them. A kit without a
table stops the build at once with a message that names the missing file.
The layout check loads the kit's table too, takes its layers from it, and
refuses to run in a Magic whose technology is not ``kit(magic_tech)``. The
sign-off configurations ``signoff/prims_<kit>.toml`` and
``signoff/sdm_<kit>.toml`` each include the locked limits of that kit
(``signoff/<name>.limits.toml``), and ``make signoff`` runs both.

Parameter sets on SKY130
------------------------

The sets are in ``kits/sky130/sizes.tcl``. Area and wiring capacitance are
the figures of ``signoff run signoff/prims_sky130.toml`` in ``.ci/run`` on
commit bbf1fcc (``build/signoff/prims_sky130/report.json``). The dummies
between the drains made the two pairs with two fingers a side in a row
larger: ``dpair_n_abba`` was 56.3 um2 and ``dpair_p_2row`` 193.6 um2 on
commit 11ffbbc. ``dpair_n_long`` shares its drains in pairs and keeps its
area.

.. list-table::
   :header-rows: 1

   * - Cell
     - Drawn
     - Area (um2)
     - Wiring (fF)
   * - ``dpair_n_abba``
     - NMOS 2 um / 0.5 um, 2 fingers a side, ABBA in one row
     - 70.1
     - 9.8
   * - ``dpair_p_2row``
     - PMOS 2 um / 1 um, 4 fingers a side, ABBA over BAAB
     - 236.6
     - 63.9
   * - ``dpair_n_long``
     - NMOS 2 um / 4 um, 8 fingers a side in two rows
     - 771.8
     - 86.3
   * - ``dpair_n_collector``
     - ``dpair_n_abba`` inside an n-tap collector ring on VDD
     - 101.3
     - 21.4
   * - ``guard_ptap``
     - NMOS 1 um / 0.5 um in a p-tap ring
     - 11.1
     - 1.5
   * - ``guard_ntap``
     - PMOS 1 um / 0.5 um in an n-tap ring in n-well
     - 12.0
     - 3.9
   * - ``guard_double``
     - NMOS 1 um / 0.5 um, p-tap ring inside an n-tap ring
     - 25.7
     - 6.6
   * - ``mirror_n11``
     - NMOS 1:1, 2 um / 1 um, ROOR
     - 70.4
     - 8.3
   * - ``mirror_n14``
     - NMOS 1:4, 2 um / 1 um, OOOORROOOO
     - 125.4
     - 15.9
   * - ``mirror_p124``
     - PMOS 1:2:4 to outputs of 1, 2 and 4 times the reference, two rows
     - 272.8
     - 72.7
   * - ``tgate_min``
     - NMOS and PMOS 0.42 um / 0.15 um
     - 25.4
     - 6.0
   * - ``tgate_x4``
     - two fingers of 0.84 um / 0.15 um each side
     - 32.5
     - 8.0
   * - ``tgate_dummy``
     - as ``tgate_x4``, with half-size dummies
     - 57.6
     - 14.5
   * - ``caparray_12``
     - 8 um units, A 4 and B 8 (integrator 1), 4 by 3 inside the dummies
     - 2919.0
     - 165.2
   * - ``caparray_112``
     - 8 um units, A 2, B 2 and C 4, 4 by 2
     - 2353.1
     - 129.1
   * - ``caparray_1248``
     - 8 um units, A 1, B 2, C 4 and D 8, 5 by 3
     - 3382.7
     - 208.5
