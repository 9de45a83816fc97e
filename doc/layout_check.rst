Layout check
============

The extractor does not see guard rings or dummies, so we check them on the
built layout ourselves. The check (``verify/``) runs in Magic, reads each
GDS file it is given and judges every instance of a matched primitive in
it. A cell is matched by its name (``dpair_*``, ``mirror_*`` or
``caparray_*``), whether it is the top cell of the file or placed at any
depth below it. A matched cell is flattened and judged once per file, and
every instance of it is named by its path from the top cell. Nothing below
a matched cell is searched for further matched cells. Other cells, such as
``guard_*``, are not judged.

The check reads only the drawn shapes and what Magic extracts from them,
never the parameters a primitive was drawn with. Layers are found through
the kit table, so the check holds no layer name of its own.

Rules
-----

Every matched instance must meet these rules:

- Its NMOS devices and MIM units are enclosed by a closed p-tap ring, and
  its PMOS devices by a closed n-tap ring inside n-well.
- Each end finger of every transistor row is a dummy. A row is the set of
  transistors on one continuous diffusion, and a dummy is a finger whose
  gate is on its own bulk node (the substrate for an nfet, the n-well for
  a pfet).
- In a capacitor array, every site on the edge of the grid holds a dummy
  unit, whose two plates are both on the ring's net.
- The net that the dummies are judged against labels exactly one node.

A ring is closed when the devices cannot be left without crossing tap. We
cut the plane at every edge of a tap or device shape and flood from the
device cells to all eight neighbours, so that a gap of one grid step is
found and two tap shapes that meet only at a corner leave the ring open.
The side of a gap is where the flood leaves the bounding box of the tap.

Capacitor sites are found from the unit centres. The pitch on each axis is
the smallest step between centres, and every centre must lie on it. A pitch
smaller than a unit fails the array.

Running it
----------

``make check-layout`` builds the primitives and checks every file in
``build/<kit>/gds/``. The check can also be run by hand in Magic started
with the kit's ``magicrc``:

.. code-block:: sh

   ARA_KIT=sky130 ARA_RUN=build/check ARA_LAYOUTS="a.gds b.gds" \
       magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
       verify/check_layout.tcl

``ARA_RUN`` names the folder where the flattened cells and their
extraction are written. The exit status is 0 only when the last line is
``LAYOUT CHECK PASS``.

Messages
--------

Each failure is one line naming the instance. Rows are numbered from the
bottom, and capacitor sites are given as (column, row) from the lower left
corner, both counting from 1. A corner site is named by its left or right
side.

.. list-table::
   :header-rows: 1

   * - Line
     - Meaning
   * - ``FAIL <instance>: no closed <ptap|ntap> ring around its devices (open on the <side> side)``
     - the ring has a gap on that side, one line per side
   * - ``FAIL <instance>: no closed <ptap|ntap> ring around its devices (no <ptap|ntap> found)``
     - there is no tap of that type
   * - ``FAIL <instance>: row <k> has no dummy finger at its <left|right> end``
     - the end finger's gate is not on its bulk node (``bottom`` or ``top`` for a vertical row)
   * - ``FAIL <instance>: capacitor array has no dummy unit at site (<column>,<row>) on its <side> side``
     - the edge site is empty or holds an active unit
   * - ``FAIL <instance>: capacitor units do not sit on a regular grid of sites``
     - no pitch fits every unit
   * - ``FAIL <instance>: net <name> is split into separate nodes``
     - the rail's label is also on a node that is not wired to it
   * - ``FAIL <instance>: no devices found in the drawn layout``
     - a matched cell holds no transistor or MIM unit
   * - ``error: ...``
     - a layout is missing, unreadable or not a whole GDS file, or the kit has no table
   * - ``LAYOUT CHECK PASS`` or ``LAYOUT CHECK FAIL``
     - the last line of every run

A layout without a p-tap ring also fails its end fingers, because the
substrate node then floats and no gate is on it. The check reads the
structure of a GDS file record by record before Magic reads it, so a file
that is cut short, holds text or places a cell it does not define is an
error and never a pass.

Limits
------

- A matched cell is judged alone, so shapes that a parent cell paints over
  it are not seen.
- The check judges enclosure. A gap in a stretch of tap that no device can
  reach, for example behind a tap strip inside the ring, is not reported.
- Instances are named as Magic names them when it reads the GDS file
  (``<cell>_<n>``), because GDS holds no instance names.
- The structure of a GDS file is checked, but not the values in it, so a
  file with damaged coordinates is judged as drawn.
