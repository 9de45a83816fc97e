Schematics
==========

The cell schematics in ``xschem/`` are drawn with the project's own device
symbols, ``nfet.sym`` and ``pfet.sym``, whose terminals are d, g, s and b,
and ``mim.sym`` for a MIM unit, whose terminals are top and bottom.
An instance carries its name and a role, and nothing else. The model, the
instance prefix, the finger parameter and every size are looked up when the
schematic is netlisted, so one schematic serves every kit that has tables.

Kit and sizing tables
---------------------

``xschem/xschemrc`` sources ``xschem/tables.tcl``. It loads the kit table
``kits/<kit>/rules.tcl`` with ``ara::kit_load`` from ``lib/kit.tcl`` and
reads the sizing table ``kits/<kit>/sizes.tcl``. The kit is named by the
environment variable ``ARA_KIT``, which the Makefile sets from ``KIT``.
There is no default kit. When ``ARA_KIT`` is unset or empty, the netlist
of a schematic with kit devices or table values stops with a message that
names ``ARA_KIT``.

The format of both symbols holds two ``@tcleval()`` tokens, one before the
instance name and one after the nets, so the net names never pass through
Tcl. ``ara::prefix`` gives the instance prefix, and ``ara::nfet`` or
``ara::pfet`` reads the instance's ``role`` and ``dummy`` attributes with
``xschem getprop`` and gives the rest of the line from the loaded tables.
The role is looked up in the dictionary of the sizing table that is named
after the schematic, so a device in ``ota.sch`` takes its size from
``ota``, also where the OTA is placed in another schematic. A role holds
``type``, ``w`` and ``l`` of one finger in um, and ``fingers``. The line is
written as::

    <device(prefix)><name> d g s b <device(n,model) or device(p,model)> w=<w * fingers> l=<l> <device(fingers)>=<fingers>

On SKY130 this gives, for example,
``XM1 F1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4``. An instance
with ``dummy=true`` is one finger with the w and l of its role. The
schematic draws one dummy at each end of a row, so the ``dummies`` entry of
the dictionary must be 1.

The sizes are checked as the layout library checks them. The netlist
stops when the kit has no table or its table does not load, when the
sizing table is missing, does not load or has no dictionary for the
schematic, and when an instance has no role or one the dictionary lacks.
It also stops for a role of the other device type, an unknown or missing
parameter, a length that is not a number, is off the kit grid or is below
the kit's minimum width or length, and a finger count that is not a whole
number of at least 1. Every message begins with the schematic's name and
names the device or role at fault, where there is one. In batch, xschem then exits with status 1 before it
writes the netlist. In the editor it stays open, and the device line
carries the message, which no simulator accepts.

A MIM unit is square. Its role names an entry of the dictionary that
holds the side in um, such as ``cap_unit`` in ``quantizer``, and
``ara::mim`` writes the line::

    <device(prefix)><name> <top> <bottom> <device(mim,model)> w=<side> l=<side>

with the top plate first, as LVS expects. On SKY130 this gives
``XC1 G1 A1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8``. The netlist stops for a
missing role and for a side that is not a number, is off the kit grid or
is below the kit's MIM width (``rule(mim,width)``).

Two more variables serve trials and tests. ``ARA_SIZES`` names a sizing
table to use in place of the kit's own, and ``ARA_TABLES`` names a folder
of kit tables in place of ``kits/``. The tests name every made-up kit
``nokit`` and keep each of its tables in a case folder of its own, such as
``tests/cases/kits/relabel/nokit/``, which ``ARA_TABLES`` then names.

Testbench devices and table values
----------------------------------

A testbench has no dictionary of its own in the sizing table. Its devices
name the dictionary to be sized from in a ``table`` attribute, and a device
with ``table=ota`` and ``role=tail`` is sized as ``M0`` of the OTA in any
schematic. Without the attribute the dictionary is named after the
schematic, as above.

A testbench takes a number from the table with ``ara::sizevalue``, in a
``tcleval()`` attribute. The ``ota`` bench writes its bias currents, margin
and load this way::

    tcleval(.param itail=[ara::sizevalue ota itail] ... cload=[ara::sizevalue ota cload])

Further words reach a number inside an entry, so that
``[ara::sizevalue ota tail fingers]`` gives 2 and
``[ara::sizevalue bias stacks ref]`` gives 4. The netlist stops, with a
message that names the testbench, when the dictionary or the entry is
missing or the entry is not a number.

A device with a ``count`` attribute stands for that many equal devices in
parallel. The attribute names a dictionary and one of its entries, and the
device line ends in ``m=`` with the entry's value. The clock bench places
its loads this way, so that an issue which changes the switches only edits
the ``clock_load`` dictionary::

    name=MP1N role=switch_n table=integrator1 count="clock_load p1_switch_n"

gives ``XMP1N VCM P1 VCM GND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=14``.
Two more words, ``less`` and a whole number, take that many devices off
the entry. The quant bench uses ``count="clock_load p1_switch_n less 2"``
for the switches on P1 that are not the quantizer's own, which gives
``m=12``. The netlist stops when the attribute is not two words or four
with ``less`` third, when the entry is missing, when it is not a whole
number of at least 1, when the number taken off is not whole, and when
fewer than one device is left.

A device with ``apart=true`` is drawn as its role's fingers, each a device
of one finger, in parallel, which is how extraction finds them. The
``ota`` tail gives ``w=2 l=2 nf=1 m=2`` in place of ``w=4 l=2 nf=2``. The
kit shifts the threshold at its corners by an amount that follows an
instance's total width. At slow_hot a replica of the OTA's tail drawn as
one instance of two fingers carried 0.790 uA, and drawn apart 0.775 uA,
which is what the bias cell's document gives for the extracted OTA (the
``bias`` bench of commit d4b744b on the extracted bias cell, and a copy of
its slow_hot deck with the replicas apart). The bias bench draws its
replicas apart for this reason.
``apart`` must be true or false, and it cannot go with ``dummy`` or
``count``.

Netlisting
----------

``make`` netlists the cell schematics that its ``schematics`` target lists,
now ``ota``, ``quantizer``, ``quantizer_split``, ``clockgen`` and ``bias``, into
``build/<kit>/spice/<cell>.spice``. It also copies ``quantizer_split`` into
``build/<kit>/spice/split/quantizer.spice`` under the name ``quantizer``,
for the offset study (Quantizer, Offset study). The netlist is a ``.subckt`` with the
ports in the order of the cell's symbol, and it holds no testbench lines.
xschem runs with a HOME of its own, as for the benches, and with ``-r``,
because without it xschem sends its messages to ``/dev/null`` when they do
not go to a terminal. The rule fails when xschem fails or writes no
netlist. It also fails, and removes the netlist, when a line ends in a
lone ``?``, which is what xschem writes for a format whose Tcl fails,
while it still exits 0.

Folded-cascode OTA
------------------

``ota`` is the single-stage folded-cascode OTA of the integrators. The NMOS
input pair M1 and M2 on the tail M0 steers current out of the folding nodes
F1 and F2, which the PMOS sources M3 and M4 feed. The PMOS cascodes M9 and
M10 carry the rest to the outputs, and the NMOS cascodes M7 and M8 take it
down to the sinks M5 and M6. The sinks' gates are the common-mode control
CMC, a pin of its own, because the switched-capacitor common-mode network
belongs to the integrator (Design review findings, Plan review, DR-2).

.. list-table:: Ports, in netlist order
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - INP, INN
     - in
     - gates of M1 and M2
   * - OUTP, OUTN
     - out
     - drains of M10 and M8, and of M9 and M7
   * - CMC
     - in
     - common-mode control, gates of the sinks M5 and M6
   * - VBN
     - in
     - tail bias, gate of M0
   * - VBP
     - in
     - source bias, gates of M3 and M4
   * - VCN
     - in
     - NMOS cascode bias, gates of M7 and M8
   * - VCP
     - in
     - PMOS cascode bias, gates of M9 and M10
   * - VDD, VSS
     - inout
     - supplies

The layout draws a dummy finger at each end of each row, and in the input
pair one between each F1 and F2 drain. LVS compares them, so the schematic
holds them too. The sizes below are those of
``build/sky130/spice/ota.spice`` as ``make`` wrote it on commit 7875742,
with w the total width.

.. list-table:: Devices on SKY130
   :header-rows: 1

   * - Device
     - Role
     - d g s b
     - w (um)
     - l (um)
     - nf
   * - M1, M2
     - ``input``
     - F1 INP TAIL VSS, F2 INN TAIL VSS
     - 20
     - 2
     - 4
   * - M0
     - ``tail``
     - TAIL VBN VSS VSS
     - 4
     - 2
     - 2
   * - M3, M4
     - ``psource``
     - F1 VBP VDD VDD, F2 VBP VDD VDD
     - 16
     - 8
     - 2
   * - M9, M10
     - ``pcasc``
     - OUTN VCP F1 VDD, OUTP VCP F2 VDD
     - 16
     - 0.5
     - 2
   * - M7, M8
     - ``ncasc``
     - OUTN VCN N5 VSS, OUTP VCN N6 VSS
     - 8
     - 0.5
     - 2
   * - M5, M6
     - ``nsink``
     - N5 CMC VSS VSS, N6 CMC VSS VSS
     - 8
     - 12
     - 2
   * - DP1, DP2
     - ``pcasc``, dummy
     - OUTN VDD VDD VDD
     - 8
     - 0.5
     - 1
   * - DN1, DN2
     - ``ncasc``, dummy
     - OUTN VSS VSS VSS
     - 4
     - 0.5
     - 1
   * - DA1 to DA4
     - ``input``, dummy
     - TAIL VSS VSS VSS
     - 5
     - 2
     - 1
   * - DI1 to DI4
     - ``input``, dummy
     - F1 VSS F2 VSS
     - 5
     - 2
     - 1
   * - DT1, DT2
     - ``tail``, dummy
     - TAIL VSS VSS VSS
     - 2
     - 2
     - 1

Tests
-----

``tests/schematic.test`` runs in ``make unit``. The netlist that ``make``
writes for the OTA must equal ``tests/cases/ota.spice``, which was written
by hand from the circuit above. A run with ``ARA_KIT`` unset or empty must
stop with the message that names it. The ``relabel`` table of ``nokit``,
which is SKY130 with other model names, the prefix M and the finger
parameter ng, shows that all three come from the kit table. The OTA placed
in a parent schematic gives the same subcircuit, and a net named ``D[1]``
reaches the netlist as it is. The other cases each break one table or
instance and expect the message and no netlist: the kit ``nokit`` without a
table, a garbled kit name, a garbled kit table (the ``broken`` case), a kit
without a sizing table (``nosizes``), a missing, garbled or incomplete
sizing table, a missing role, each size one grid step past its limit and at
it, and ``make`` itself on a missing role and on a netlist with a ``?``
from a stand-in for xschem. A device with ``table=ota`` in another
schematic is sized from ``ota`` and an ``ara::sizevalue`` attribute gives
the table's number. A ``table`` that names no dictionary, a missing entry
and an entry that is not a number each stop the netlist. A ``count`` gives
``m=14`` and ``m=4`` from the ``clock_load`` entries it names, and a count
of one word, a missing ``clock_load`` dictionary, a count of 2.5 and one of
0 each stop the netlist. A path of keys gives the finger count of the
``ota`` tail and the ``ref`` stack of ``bias``, and a path that the table
lacks or that ends on a word stops the netlist. ``apart`` gives
``w=2 l=2 nf=1 m=2`` for the OTA's tail and ``w=8 l=8 nf=1 m=2`` for its
source, and an ``apart`` of ``yes`` or one on a dummy stops the netlist.
``clock_load p1_switch_n less 2`` gives ``m=12``, and ``less 4`` from the
4 of ``p1d_switch_n`` and ``less two`` each stop it.

The netlists of ``quantizer`` and ``quantizer_split`` must equal
``tests/cases/quantizer.spice`` and ``tests/cases/quantizer_split.spice``,
written by hand from the device lists of the Quantizer design note and the
sizing table, and the study's copy must be ``quantizer_split`` under the
cell's name. A role missing from either dictionary is named in the message.
The MIM model and prefix come from the kit table (the ``relabel`` table
gives ``MC1 G1 A1 test_mim w=8 l=8``), a side of 1 um is taken, and a side
of 0.995 um, 8.002 um or ``8u`` and a missing ``cap_unit`` each stop the
netlist, ``make`` included.

The netlist of ``clockgen`` must equal ``tests/cases/clockgen.spice``,
written by hand from the sizing table, and a missing role of its
dictionary (``delay_p``) is named in the message.

The netlist of ``bias`` must equal ``tests/cases/bias.spice``, written from
the branches of the Bias cell design note and the sizing table, dummies
included, and a role missing from the ``bias`` dictionary is named in the
message.
