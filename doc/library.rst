Layout library
==============

The library (``lib/``, package ``aralayout``) paints layouts in Magic from a
kit table and writes the SPICE subcircuit of each primitive beside its
layout. The kit table ``kits/<kit>/rules.tcl`` holds every Magic layer name,
rule, device model and the manufacturing grid as data, so the same code draws
every kit. The library works in whole grid steps: a length that is not on
the kit's grid is an error, never rounded. A kit with no table stops the
build with a message naming the missing table.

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

Each stub is carried to a second-metal track of its net, one track per net,
below the row for sources and drains and above it for gates. Rows are
stacked with every other row mirrored, so that the gate tracks of a pair of
rows face each other. A net with tracks in several rows is joined by a
first-metal column at the left. Ports are labelled on their first track.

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

Differential pair
-----------------

``ara::diffpair`` draws a common-centroid pair. Each row holds the same
number of fingers of each side in ABBA order, the next row BAAB, so the
finger count per side and row must be even. NMOS pairs sit in a ``ptap``
ring, PMOS pairs in an ``nwell`` ring.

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

Parameter sets on SKY130
------------------------

The sets are in ``kits/sky130/sizes.tcl``. Area and wiring capacitance are
the figures of ``signoff run signoff/prims_sky130.toml`` on the build of the
commit that added this table (``build/signoff/prims_sky130/report.json``).

.. list-table::
   :header-rows: 1

   * - Cell
     - Drawn
     - Area (um2)
     - Wiring (fF)
   * - ``dpair_n_abba``
     - NMOS 2 um / 0.5 um, 2 fingers a side, ABBA in one row
     - 54.9
     - 7.6
   * - ``dpair_p_2row``
     - PMOS 2 um / 1 um, 4 fingers a side, ABBA over BAAB
     - 188.6
     - 52.3
   * - ``dpair_n_long``
     - NMOS 2 um / 4 um, 8 fingers a side in two rows
     - 751.3
     - 86.5
   * - ``guard_ptap``
     - NMOS 1 um / 0.5 um in a p-tap ring
     - 10.9
     - 1.5
   * - ``guard_ntap``
     - PMOS 1 um / 0.5 um in an n-tap ring in n-well
     - 11.8
     - 3.9
   * - ``guard_double``
     - NMOS 1 um / 0.5 um, p-tap ring inside an n-tap ring
     - 25.4
     - 6.6
