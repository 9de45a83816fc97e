Layout check
============

The extractor does not see guard rings or dummies, so we check them on the
built layout ourselves. The check (``verify/``) runs in Magic, reads each
GDS file it is given and walks every cell placed in it, from the top cell
down to the leaves. Which rules judge a cell depends on what it paints and
on its name:

- A cell whose own paint holds a transistor gate or a MIM unit is judged
  by the ring rule. Its children's paint does not count here, but once
  judged the cell is flattened with its children, so their devices must lie
  inside a ring too.
- A matched cell, named ``dpair_*``, ``mirror_*`` or ``caparray_*``, is
  flattened and judged by every rule, whether it is the top cell of the file
  or placed at any depth inside a block.
- Any other cell is not judged, but its children are walked.

The children of every cell are walked, judged or not. A cell is judged once
per file, and every instance of it is named by its path from the top cell.
We learn what a cell paints itself from the ``.mag`` file that Magic saves
of it, which holds its own paint and only a ``use`` line for each child.

A layout file in which no cell is judged fails, unless the exempt list
gives the file's name and a reason. With today's layouts every file holds
devices, so the list holds only its header.

The check reads only the drawn shapes and what Magic extracts from them,
never the parameters a primitive was drawn with. Layers are found through
the kit table, so the check holds no layer name of its own.

Rules
-----

Every judged cell must meet the ring rule:

- Its NMOS devices and MIM units are enclosed by a closed p-tap ring, and
  its PMOS devices by a closed n-tap ring inside n-well.

A tap ring that encloses no device of its polarity is not judged. For
example, the n-tap collector ring around a p-tap guarded NMOS pair may be
open without a failure, while the inner p-tap ring must be closed.

A matched cell must also meet these rules:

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

Exempt list
-----------

``verify/exempt`` names the layouts that no rule needs to judge. Each line
holds a layout's file name without its folder (``pad.gds``) and then the
reason. Blank lines and lines starting with ``#`` are skipped. The variable
``ARA_EXEMPT`` names another list, which the tests use.

- An entry without a reason, a line that does not begin with the name of a
  ``.gds`` file, a name with a folder and a second entry for the same file
  are errors.
- An entry for a layout in which a cell was judged fails the run as stale.
  An entry never waives the failure of a judged cell.
- An entry for a layout that is not in the run is ignored, so that one list
  serves a run of any subset of the layouts.

Running it
----------

``make check-layout`` builds the primitives, the OTA, the quantizer and the
clock generator and the bias cell, and checks every file in ``build/<kit>/gds/``. The check
can also be run by hand in Magic started with the kit's ``magicrc``:

.. code-block:: sh

   ARA_KIT=sky130 ARA_RUN=build/check ARA_LAYOUTS="a.gds b.gds" \
       magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
       verify/check_layout.tcl

``ARA_RUN`` names the folder where the saved and flattened cells and their
extraction are written. The exit status is 0 only when the last line is
``LAYOUT CHECK PASS``.

Messages
--------

Each failure is one line naming the instance or, for a whole file, the
file. Rows are numbered from the bottom, and capacitor sites are given as
(column, row) from the lower left corner, both counting from 1. A corner
site is named by its left or right side.

.. list-table::
   :header-rows: 1

   * - Line
     - Meaning
   * - ``checked <instance>``
     - a judged instance that meets its rules
   * - ``exempt <file>: <reason>``
     - no cell of the file was judged, and the exempt list gives this reason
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
   * - ``FAIL <file>: no rule judges this layout``
     - no cell of the file was judged, and the exempt list does not name it
   * - ``FAIL <file>: judged by the check, so its exempt entry is stale``
     - the exempt list names a file in which a cell was judged
   * - ``error: ...``
     - a layout or the exempt list is missing, unreadable or garbled, or the kit has no table
   * - ``LAYOUT CHECK PASS`` or ``LAYOUT CHECK FAIL``
     - the last line of every run

A matched cell without a p-tap ring also fails its end fingers, because the
substrate node then floats and no gate is on it. The check reads the
structure of a GDS file record by record before Magic reads it, so a file
that is cut short, holds text or places a cell it does not define is an
error and never a pass.

Limits
------

- A cell is judged with its children but without its parents, so shapes
  that a parent paints over it are not seen, and a ring that a parent draws
  around it does not count.
- Dummies, dummy units and the rail are judged only in cells named as
  matched primitives. A common-centroid pair or array in a cell of another
  name is held to the ring rule alone. The quantizer's latch input pair
  (LI1 LI2 LI2 LI1 in ``latch_quantizer_n``, drawn without dummies) is
  such a pair.
- Devices are found by the gate and MIM layers of the kit table, which
  names one transistor of each polarity. A device of another kind, such as
  a low-threshold NMOS, is not seen, so a cell that holds only such devices
  is not judged.
- A transistor that forms only where a parent's poly crosses a child's
  diffusion is in the own paint of neither cell, so neither is judged for it.
- The check judges enclosure. A gap in a stretch of tap that no device can
  reach, for example behind a tap strip inside the ring, is not reported.
- Instances are named as Magic names them when it reads the GDS file
  (``<cell>_<n>``), because GDS holds no instance names.
- The structure of a GDS file is checked, but not the values in it, so a
  file with damaged coordinates is judged as drawn.
