Benches
=======

The benches are xschem testbenches in ``xschem/``. ``make benches`` netlists
each one into a plain ngspice deck under ``build/<kit>/benches/``, and
signoff runs the deck on the extracted cells at every corner of the locked
limits. A deck names the cells and takes its supply from ``{vdd}``. It
carries no models and no cell definitions, because signoff supplies both.

xschem reads the project's own ``xschem/xschemrc``, which finds the array
symbols in ``xschem/`` and xschem's own devices. The Makefile runs it with a
HOME of its own under ``build/``, so the netlist never depends on the
user's HOME.

Capacitor ratio bench
---------------------

The ``capratio`` bench measures each ratio of the unit-capacitor arrays as
the integrator sees it, as charge moved into the common plate. Each array's
common plate (TOP) is held at VCM = vdd/2 by a source of its own. The groups
rest at vdd/4 and step to 3 vdd/4, one at a time, in slots 1 us apart with
10 ns edges. The charge of a group is the integral of the current in the
common-plate source over its slot.

Couplings from the common plate to VSS, from a group to VSS and between
groups move no charge into the common plate, because the sources hold
those nodes. In the integrator the summing node and the switched bottom
plates are held in the same way, so the bench counts exactly what the
integrator counts.

.. list-table::
   :header-rows: 1

   * - Array
     - Ports, in netlist order
     - Slots of A, B, C, D (us)
     - Ratios printed, in order
   * - ``caparray_12``
     - TOP A B VSS
     - 1, 2
     - B/A = 2
   * - ``caparray_112``
     - TOP A B C VSS
     - 1, 2, 3
     - B/A = 1, C/A = 2
   * - ``caparray_1248``
     - TOP A B C D VSS
     - 1, 2, 3, 4
     - B/A = 2, C/A = 4, D/A = 8

The deck prints ``ratio_error_pct`` six times, each as
``100 * abs(measured / nominal - 1)``. The ``cap_ratio`` row has only an upper bound of 0.5 %, so the error
is printed as a magnitude, and a ratio 0.6 % low fails just as one 0.6 %
high does (Design review findings, Second review of the plan, case 1).

The run stops with exit status 1 before it prints any ratio when a group
moves less than 10 fC, a tenth of one unit's charge at the lowest supply,
or when a measure fails. A group without units, a missing port and a
missing or unreadable cell therefore void the run instead of printing a
figure.

The transient runs to 5 us in fixed 1 ns steps on one thread. While
designing, one corner is run with::

    signoff sim signoff/prims_sky130.toml capratio --corner tt

Tests
~~~~~

The unit tests (``make unit``, ``tests/capratio.test``) run the built deck
in ngspice on stand-in arrays of ideal capacitors, with parasitic couplings
that the integrator does not see. The values below are what those runs
print:

- every ratio 0.6 % high, and every ratio 0.6 % low, prints 0.6
- 0.51 % either way prints 0.51, and 0.49 % either way prints 0.49
- six different errors come out in the order of the table above
- the charge at vdd = 1.62 V is C vdd/2, without the couplings
- a group without units, a missing port, a missing array, a cut array and
  a missing file each stop the run with no figure

A capacitor value typed as ``1OOOf`` is taken by ngspice for a model name
and becomes 1 F. The run then prints 1.051E+14 for that ratio, which fails
the row, but it does not stop. The case stays in as a listed miss.

Summed capacitance
------------------

``benches/capsum.tcl`` is a second method for the same ratios. It reads the
extracted netlist of one array and sums the capacitance between the common
plate (the first port) and each group (the ports between it and VSS, the
last). Each MIM device counts as carea w l + cperim 2 (w + l), times its
``m``, and every wiring capacitor between the two nets is added. It prints
each group's capacitance and its ratio to the first group::

    tclsh benches/capsum.tcl sky130 build/signoff/prims_sky130/netlists/caparray_12.spice

carea and cperim are the kit table's MIM capacitance at tt. On SKY130 they
come from the continuous MIM model that the simulations load, which grows
each side by 0.15 um. The term that this leaves out (0.045 fF a unit) is
the same on every unit and does not move a ratio.

A line the script does not read, a device other than the kit's MIM, a
value that is not a SPICE number and a group with no capacitance to the
common plate each stop it with an error. It is checked on a hand-computed
three-group netlist.

Results on SKY130
~~~~~~~~~~~~~~~~~

``signoff run signoff/prims_sky130.toml`` on the build of the commit that
added this section gave these errors (``build/signoff/prims_sky130/spec/values.csv``),
all within the 0.5 % of the ``cap_ratio`` row:

.. list-table::
   :header-rows: 1

   * - Ratio
     - tt (%)
     - slow_hot (%)
     - fast_cold (%)
   * - ``caparray_12`` B/A
     - 0.0686
     - 0.0604
     - 0.0784
   * - ``caparray_112`` B/A
     - 0.0069
     - 0.0062
     - 0.0079
   * - ``caparray_112`` C/A
     - 0.0701
     - 0.0618
     - 0.0802
   * - ``caparray_1248`` B/A
     - 0.0294
     - 0.0258
     - 0.0335
   * - ``caparray_1248`` C/A
     - 0.0802
     - 0.0706
     - 0.0915
   * - ``caparray_1248`` D/A
     - 0.1142
     - 0.1005
     - 0.1304

Every measured ratio is slightly below nominal. On the same extracted
netlists, ``benches/capsum.tcl`` gives B/A = 1.998629 for ``caparray_12``
(555.040 fF and 1109.319 fF to TOP), an error of 0.0686 %, against the
bench's 0.0686 % at tt. For ``caparray_1248`` it gives 1.999413, 3.996794
and 7.990866, errors of 0.0294 %, 0.0802 % and 0.1142 %, again equal to the
bench at tt to the digits shown.
