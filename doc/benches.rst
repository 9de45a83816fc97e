Benches
=======

The benches are xschem testbenches in ``xschem/``. ``make benches`` netlists
each one into a plain ngspice deck under ``build/<kit>/benches/``, and
signoff runs the deck on the extracted cells at every corner of the locked
limits. A deck names the cells and takes its supply from ``{vdd}``. It
carries no models, because signoff supplies them with the cells. Where a
testbench places a cell that has a schematic, such as ``ota``, xschem also
writes that schematic's subcircuit into the deck. signoff drops this copy
and simulates the extracted cell, and the unit tests drop it too.

xschem reads the project's own ``xschem/xschemrc``, which finds the array
symbols in ``xschem/`` and xschem's own devices. The Makefile runs it with a
HOME of its own under ``build/``, so the netlist never depends on the
user's HOME. A testbench may hold kit devices drawn with ``nfet.sym`` and
``pfet.sym`` and values from the sizing table (see Schematics, Testbench
devices and table values), so the benches are netlisted with ``ARA_KIT``
set from ``KIT``, as the cell schematics are. The rule fails, and removes
the deck, when a line ends in a lone ``?``.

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

``signoff run signoff/prims_sky130.toml`` in ``.ci/run`` on commit
bbf1fcc gave these errors (``build/signoff/prims_sky130/spec/values.csv``),
the same as on commit 66da5d9, which first measured them, and all within
the 0.5 % of the ``cap_ratio`` row:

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

Every measured ratio is slightly below nominal. On the extracted
netlists of commit 66da5d9, ``benches/capsum.tcl`` gave B/A = 1.998629 for ``caparray_12``
(555.040 fF and 1109.319 fF to TOP), an error of 0.0686 %, against the
bench's 0.0686 % at tt. For ``caparray_1248`` it gives 1.999413, 3.996794
and 7.990866, errors of 0.0294 %, 0.0802 % and 0.1142 %, again equal to the
bench at tt to the digits shown.

OTA bench
---------

The ``ota`` bench (``xschem/ota_tb.sch``) measures the integrator OTA as
the integrators use it, at the one bias of the sizing table. Both
integrators use that bias, so the bench prints one gain and the ``gain`` row
is judged on it. The extracted ``ota`` drives ``cload`` (0.6 pF) on each
output, and both inputs sit at VCM = vdd/2.

Two loops close around the OTA:

- BCMC drives the common-mode control CMC from the output common mode,
  as ``0.5 vdd (1 + tanh(1000 (Vocm - VCM)))``. Its gain is at most
  500 vdd (900 at 1.8 V) and its output stays between the rails, so the
  operating point converges.
  The switched-capacitor common-mode network of the integrators is open
  in .op, .ac and .dc and is not part of the bench.
- BVID sets the differential input to ``V(T) - (V(OUTP) - V(OUTN))``, a
  unity-gain loop that makes the outputs follow the source VT. The inputs
  are ``VCM + V(VID)/2`` and ``VCM - V(VID)/2``.

The gain is always taken as the ratio of the output difference to the
OTA's own input difference V(VID), which is the open-loop gain whatever the
loop does. The outputs have no resistive load, because the integrator has
none at DC.

Until the bias block is drawn, the bias comes from a stand-in network of
diode-connected devices in the testbench. Each is drawn with the project's
device symbols and sized by a role of the ``ota`` dictionary, and its ideal
current source takes its value from the same dictionary. The network has
its own supply, so the OTA's supply source carries the OTA's current alone.
The bias block will replace this network, and the figures below will be
run again then.

.. list-table:: Stand-in bias
   :header-rows: 1

   * - Net
     - Diode (role)
     - Current
     - Source of the diode
   * - VBN
     - NMOS ``tail``
     - ``itail`` = 0.8 uA
     - VSS
   * - VBP
     - PMOS ``psource``
     - ``isource`` = 1.0 uA
     - VDD
   * - VCN
     - NMOS ``ncasc``
     - ``isource`` - ``itail``/2 = 0.6 uA
     - ``vmargin_n`` = 0.2 V above VSS, from an ideal source
   * - VCP
     - PMOS ``pcasc``
     - ``isource`` - ``itail``/2
     - ``vmargin_p`` = 0.25 V below VDD, from an ideal source

Figures
~~~~~~~

The deck prints, each as ``name = number``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Measured
   * - ``dc_gain_db``
     - dB
     - gain at 1 mHz in an AC analysis at zero output
   * - ``swing_neg_v``, ``swing_pos_v``
     - V
     - lower and upper edge of the output difference around zero in which
       the DC gain is at least 60 dB
   * - ``tail_v``
     - V
     - V(TAIL) - VSS at zero output, probed as ``v(xdut.tail)``
   * - ``vocm_v``
     - V
     - output common mode at zero output
   * - ``ugb_mhz``
     - MHz
     - frequency at which the gain falls to 0 dB, into ``cload``
   * - ``phase_margin_deg``
     - degrees
     - 180 plus the phase of the gain at ``ugb_mhz``
   * - ``supply_ua``
     - uA
     - current of the OTA's supply source, without the bias network

The AC analysis runs from 1 mHz to 1 GHz at 100 points a decade. The ``ugb_hz``
and ``phase_ugb`` lines that ngspice prints for its measures are
intermediate values.

The output range is found with operating points, not with a DC sweep. An
open-loop sweep of the input in microvolt steps stalled ngspice at
slow_hot and fast_cold on the extracted netlist, because the outputs ran
into the rails. Here BVID sets the input that each output needs, so every
point is an ordinary operating point, followed by a 1 mHz AC analysis for
its gain. Each side is walked out from zero with VT in steps of vdd/20
until the gain falls below 60 dB, and the last step is then halved ten
times. The edge printed is the output difference of the last point at or
above 60 dB, which lies about vdd/20480 (0.09 mV at 1.8 V) or less inside
the true edge. The walk takes at most 20 steps and 10 halvings a side, on one
thread.

The run stops with exit status 1 before it prints any figure when:

- an operating point, an AC analysis or a measure fails
- the gain at DC is negative, which means swapped outputs
- the output common mode is more than 10 mV from VCM, because the loop
  cannot hold it
- the gain at zero output is below 60 dB, so the window does not contain
  zero or the gain never reaches 60 dB
- the gain is still at least 60 dB at an output difference of vdd on
  either side, where the walk ends

While designing, one corner is run with::

    signoff sim signoff/sdm_sky130.toml ota --corner tt

Tests
~~~~~

The unit tests (``make unit``, ``tests/ota_bench.test``) run the built deck
in ngspice on behavioural stand-in OTAs from ``tests/cases/ota_bench``. The
bias network's devices are level-1 stand-ins there. The main stand-in's
output difference is ``v tanh(a0 vid / v)``, with its own ``v`` on each
side, so its gain is ``a0 (1 - (vod / v)^2)`` and its edges follow from
``a0`` and ``v`` by hand. One pole comes from 1 GOhm at each output and
``cload``. The runs give:

- edges -0.8 V and +1.0 V at a0 = 10000 print -0.800 and 1.000, 80.00 dB,
  2.653 MHz and 90.0 degrees, the values worked out by hand, and the
  stand-in's tail voltage, common mode and supply current
- the mirrored stand-in prints -1.000 and 0.800
- at vdd = 1.62 V the edges stay and the common mode is 0.810 V
- a gain 0.1 dB above 60 dB prints its window of -0.107 V to 0.107 V
- a gain 0.1 dB short of 60 dB everywhere, a window from 0.315 V to
  0.885 V that does not contain zero, a gain still at 60 dB at vdd,
  swapped outputs and outputs held 11 mV from VCM each stop the run with
  their message and no figure, and outputs held 9 mV from VCM are taken
- a missing ota, a missing file, a stand-in without TAIL, one with a port
  missing, one cut off before its end and one that no operating point
  can be found for beyond 0.3 V each stop the run
- ``make`` fails and leaves no deck for a missing table value and for a
  ``?`` line

The phase margin needs a second pole to mean anything, because on one pole
the phase is -90 degrees at every frequency well above the pole. A second
stand-in puts an RC between its output difference and its output stage,
which gives the gain ``a0 / ((1 + jf/p1) (1 + jf/p2))``:

- p2 = 4 MHz prints 2.300 MHz and 60.1 degrees, and p2 = 8 MHz prints
  2.529 MHz and 72.5 degrees, the values worked out by hand in the test
- p2 = 2 MHz would give 46.2 degrees, and a phase read at 2.653 MHz, the
  one-pole unity-gain frequency, 56.5 degrees

A planted bug (``tests/cases/ota_bench/phase_at_6db.patch``) makes the deck
read the phase where the gain is 6 dB. The one-pole stand-in still prints
90.0 degrees with it, while the two-pole stand-in prints 72.4 degrees.

The deck reads the phase at the first frequency where the gain falls to
0 dB. A stand-in with a resonance at 20 MHz (Q = 20) falls through 0 dB at
2.70 MHz and again at 21.11 MHz, where the margin is -65.2 degrees, and
the deck prints 89.6 degrees. The case stays in as a miss.

A dip below 60 dB that is narrower than one step of the walk and falls
between two steps is not seen. The stand-in with a 22 mV dip at 0.5 V
prints 0.875 V for the upper edge, where 0.489 V is right. The case stays
in as a listed miss.

Results on SKY130
~~~~~~~~~~~~~~~~~

``signoff run signoff/sdm_sky130.toml`` on commit 7875742 gave these
figures (``build/signoff/sdm_sky130/spec/ota/<corner>/run.log``). The
``gain`` row is met at every corner. Against the sizes before the folding
sources were raised to 1.2 times the tail (commit bbf1fcc), the gain is
0.6 dB and 1.9 dB higher at tt and slow_hot, where the sources now have
headroom, and 1.4 dB lower at fast_cold. Each edge of the swing is 0.06 V
to 0.09 V nearer zero, because the cascode gates leave 0.25 V across the
sources, and the OTA draws 0.64 uA to 0.67 uA more.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - ``dc_gain_db``
     - 76.51
     - 73.31
     - 79.59
   * - ``swing_neg_v``
     - -1.169
     - -0.954
     - -1.382
   * - ``swing_pos_v``
     - 1.169
     - 0.954
     - 1.382
   * - ``tail_v``
     - 0.343
     - 0.302
     - 0.376
   * - ``vocm_v``
     - 0.900
     - 0.810
     - 0.990
   * - ``ugb_mhz``
     - 2.37
     - 1.96
     - 3.02
   * - ``phase_margin_deg``
     - 78.3
     - 79.2
     - 77.5
   * - ``supply_ua``
     - 1.925
     - 1.932
     - 1.912

The tail keeps at least 0.302 V across its device at every corner, and the
common-mode loop holds the outputs within 0.5 mV of VCM.

Gain from gm and output resistance
----------------------------------

``benches/ota_gmro.tcl`` is a second method for the DC gain. It takes the
run folder that ``signoff sim`` leaves for one corner, reruns signoff's
deck (``run.sp``) with a control block of its own that takes the operating
point, and prints gm, gmbs and gds of the devices::

    signoff sim signoff/sdm_sky130.toml ota --corner tt
    tclsh benches/ota_gmro.tcl build/signoff/sdm_sky130.sim.ota/spec/ota/tt

The extracted devices are renumbered and split into fingers, and
extraction does not tell drain from source. Each device is therefore found
in ``cells.spice`` by its gate and the two nets of its channel, and the
fingers of a device are summed.

.. list-table:: Devices of one side
   :header-rows: 1

   * - Role
     - Gate
     - Channel (INP side)
     - Channel (INN side)
   * - input
     - INP, INN
     - f1, tail
     - f2, tail
   * - source
     - VBP
     - VDD, f1
     - VDD, f2
   * - pcasc
     - VCP
     - f1, OUTN
     - f2, OUTP
   * - ncasc
     - VCN
     - OUTN, n5
     - OUTP, n6
   * - sink
     - CMC
     - n5, VSS
     - n6, VSS

The gain of a side is ``gm1 k (Rup || Rdown)``, with

- ``Rup = 1/gds9 + (1 + gm9'/gds9) / (gds1 + gds3)``
- ``Rdown = 1/gds7 + (1 + gm7'/gds7) / gds5``
- ``k = (gm9' + gds9) / (gm9' + gds9 + gds1 + gds3)``, the share of the
  input device's current that the cascode takes from the folding node

where ``gm'`` is gm + gmbs. This is the low-frequency gain of the half
circuit, with the tail as a virtual ground for the differential signal. The differential gain is the mean of the two sides.

At tt, on the run of the results above (``tclsh benches/ota_gmro.tcl
build/signoff/sdm_sky130/spec/ota/tt`` after ``signoff run
signoff/sdm_sky130.toml`` on commit 7875742), the script gives for each
side:

.. list-table::
   :header-rows: 1

   * - gm1 (uS)
     - k
     - Rup (MOhm)
     - Rdown (MOhm)
     - Rout (MOhm)
     - Gain
   * - 9.544
     - 0.9884
     - 1119.8
     - 1955.8
     - 712.1
     - 6718 (76.54 dB)

The bench gives 76.51 dB on the same run, 0.03 dB less. On the earlier
sizes (sinks 2 um long), where the two gave 75.12 dB and 75.09 dB, a copy
of the tt deck with ``.option gmin=1e-18`` added, run on its own, gave
75.12 dB, so the difference is ngspice's 1 pS gmin at each junction, which
the formula leaves out. The PMOS branch sets the output resistance, because the
cascode M9 sees only 1/(gds1 + gds3) at the folding node.

The script is tested (``tests/ota_gmro.test``) on a hand-written extraction
with fingers apart, drain and source either way round, a tail device and
dummies, and on hand-set conductances whose gain (2502625, 127.97 dB) was
worked out by hand. On level-1 stand-ins with gmin at 1e-18 S it gives the
bench's own gain within 0.01 dB. A role with no device, a netlist or
``run.sp`` that is missing, a ``run.sp`` without a control block, a value
that ngspice did not print or that is not a number, and an ngspice error
each stop it with a message.

Noise
-----

``benches/ota_noise.tcl`` reruns signoff's deck of one corner, as
``ota_gmro.tcl`` does, with a noise analysis of the output difference
against VT from 1 Hz to 1 kHz at 100 points a decade::

    tclsh benches/ota_noise.tcl build/signoff/sdm_sky130.sim.ota/spec/ota/tt

The loop of BVID gives the OTA's own noise the same transfer to the
outputs, A/(1 + A), as VT has, so the noise that ngspice refers to VT is
the OTA's input-referred noise. ngspice integrates each noise source of
each device over the band and refers it to the input (its noise2 plot).
Flicker noise is the sum of the ``1overf`` sources. Every other source is
counted as thermal noise: the channel noise ``id``, the resistances ``rd``,
``rs``, ``rg`` and ``rb*``, and the gate-current shot noise ``ig*``, which
is zero here. Sources add as powers. The script stops when the sources
do not add up to ngspice's own total within 0.1 %.

The script on the tt run of ``signoff run signoff/sdm_sky130.toml`` on
commit 7875742 (``tclsh benches/ota_noise.tcl
build/signoff/sdm_sky130/spec/ota/tt``) gave, input-referred from 1 Hz to
1 kHz:

.. list-table::
   :header-rows: 1

   * - Devices
     - Thermal (uV rms)
     - Flicker (uV rms)
   * - input M1 (gate INP)
     - 1.53
     - 9.87
   * - input M2 (gate INN)
     - 1.53
     - 9.87
   * - sinks M5, M6 (gate CMC)
     - 2.66
     - 8.77
   * - sources M3, M4 (gate VBP)
     - 1.95
     - 6.13
   * - cascodes M7, M8 (gate VCN)
     - 0.01
     - 0.29
   * - cascodes M9, M10 (gate VCP)
     - 0.02
     - 0.23
   * - whole OTA
     - 3.95
     - 17.59
   * - stand-in bias network
     - below 0.001
     - below 0.001

The total is 18.02 uV rms. The plan's in-band thermal budget is about
16 uV rms for kT/C and about as much again for the OTA. The OTA's thermal
noise takes 3.9 uV rms of its share and its flicker noise 17.6 uV rms,
which is above the share. The sources and sinks now carry 0.96 uA and
0.58 uA, against 0.65 uA and 0.2 uA before the slew repair, and their
flicker noise referred to the input grows with current over length
squared. At their earlier lengths (4 um and 6 um) the OTA gave 25.0 uV rms
of flicker noise, 17.0 uV rms of it from the sinks, so the sinks were made
12 um long and the sources 8 um; the input pair (9.87 uV rms a side) is
now the largest part. Earlier still, with the sinks 2 um long at 0.2 uA,
the flicker noise was 24.8 uV rms. With kT/C the in-band noise comes to
about 24 uV rms, 80 dB below a -3 dBFS sine with FS = 0.5 V. How the
flicker noise is booked in the noise budget is open. These figures are the
continuous-time noise in the signal band. The sampled thermal noise of
the switched-capacitor integrator, which folds the OTA's noise from its
whole bandwidth, is not part of this run.

The script is tested (``tests/ota_noise.test``) on hand-written ngspice
output, where the groups and the sums by gate are worked out by hand. A
total 0.11 % off the sum of the sources stops it and one 0.09 % off is
taken. A source or a device total left out of the output, a value that is
not a number, a missing total and a device that the netlist does not hold
each stop it. On level-1 stand-ins, whose channel noise is 8kT gm/3, it
gives 1.02 uV rms of thermal noise, the hand value from the devices' gm.

The flicker part is checked against the model card. We take one
``sky130_fd_pr__nfet_01v8`` (W = 6 um, L = 3 um, one finger) at 0.8 V on
the gate and 20 mV on the drain at 27 C, where its bin
(``nshort_model.11``, run by ngspice as BSIM4v5) has ``fnoimod = 1``,
``noia`` = 2.5e42, ``noib = noic = 0`` and ``ef`` = 0.84. Worked out by
hand from the card and the operating point that the same run prints, its
drain current flicker density at 10 Hz is 2.330e-22 A^2/Hz. The test's
comment gives every step. The noise analysis of that device alone must
come within 5 % of the hand value. A linear stand-in OTA holding the same
device adds 10 kOhm times its drain current to its input. The script
must report its OTA flicker noise within 5 % of the hand density
integrated from 1 Hz to 1 kHz, 1.4266 uV rms. These runs load the tt
corner of the kit's combined library.

OTA step bench
--------------

The ``ota_step`` bench (``xschem/ota_step_tb.sch``) measures how fast the
integrator OTA slews and settles where it matters, as integrator 1 in p2
with the worst -3 dBFS step (Design review findings, Review of the first
blocks, LR-1). It is a deck of its own because the stand-in OTAs of the
``ota`` bench cannot run a transient, and a second OTA in that deck would
double every operating point of its swing search.

Circuit
~~~~~~~

The ``ota`` cell (``xdut``) is placed as a fully differential integrator.
On each side a sampling capacitor Cs1 is bottom-plate sampled: its input
plate goes to the input in p1d and to the reference in p2d, and its output
plate goes to VCM in p1 and to the summing node in p2. CI1 joins each
summing node to its output. The P path lands on INN, whose CI1 goes to
OUTP, so OUTP - OUTN rises with the input. Every switch is a transmission
gate, an nfet and a pfet in parallel driven by a phase and its
complement.

The values are in the ``integrator1`` dictionary of the sizing table:

.. list-table::
   :header-rows: 1

   * - Entry
     - Value
     - Where
   * - ``cs``
     - 0.5 pF
     - Cs1, each side
   * - ``ci``
     - 1 pF
     - CI1, each side
   * - ``csum``
     - 0.087 pF
     - each summing node to VSS
   * - ``cout``
     - 0.21 pF
     - each output to VSS
   * - ``switch_n``
     - w 0.84 um, l 0.15 um, 1 finger
     - nfet of every transmission gate
   * - ``switch_p``
     - w 0.84 um, l 0.15 um, 1 finger
     - pfet of every transmission gate

``csum`` and ``cout`` stand for the wiring, the CMFB capacitors and the
next stage. They are set from the budget's feedback factor of 0.63 and
effective load of 0.58 pF for OTA1 in p2 at slow_hot (aralayout
architecture, Budgets). With beta = CI / (CI + Cs + Csum), Csum = CI/0.63 -
CI - Cs = 0.087 pF, and with Ceff = Cout + (1 - beta) CI, Cout = 0.58 pF -
0.37 pF = 0.21 pF. The OTA's own input and output capacitances come on
top in the bench, so its feedback factor is somewhat below 0.63 and its
load somewhat above 0.58 pF.

Each switch must stay at or below 60 kOhm at VCM at slow_hot
(aralayout architecture, Integrators). The gate of the table measures
36.4 kOhm there, 12.9 kOhm at tt and 4.36 kOhm at fast_cold. These are the
``switch_kohm`` figures of ``signoff sim signoff/sdm_sky130.toml ota_step
--schematic`` on commit c441cd1
(``build/signoff/sdm_sky130.sim.ota_step/spec/ota_step/<corner>/run.log``),
and they depend on the switches alone.

Bias and common mode
~~~~~~~~~~~~~~~~~~~~

The bias comes from the stand-in network of the ``ota`` bench (see OTA
bench), with every current and margin from the ``ota`` dictionary. A
further NMOS diode sized as the sinks (role ``nsink``) carries ``ibranch``
and gives CMREF, the gate voltage at which the sinks carry their share.

The common-mode loop is the linear source
``CMC = V(CMREF) + kcm ((V(OUTP) + V(OUTN))/2 - V(VCM))`` with kcm = 1.
The tanh source of the ``ota`` bench switches CMC between the rails in a
transient (LR-12), and the switched-capacitor network that the source
stands for divides the output common mode onto CMC with a gain below one.
The loop was opened on an edited copy of the slow_hot deck, with the OTA of commit cd9eef9; the deck is not kept.
The phases were held in p2, CI1 was bridged by 1 GOhm for the operating
point, the loop was closed at DC through a 1 GOhm and 1 F low-pass, and
an AC source was put in series with CMC. The loop gain crossed
0 dB at 0.82 MHz with 89.9 degrees of margin at kcm = 1, and at 3.5 MHz
with 86.9 degrees at kcm = 4. At kcm = 20 the margin was negative, and a
transient of the bench with kcm = 20 oscillated. Between kcm = 0.5 and 4 the
settling moved by less than 10 ns and the slew by less than 0.2 %.

Each CI1 is shorted through 100 Ohm while RST is high, by a controlled
current source whose conductance follows RST. RST falls at 1 us, so the
operating point is defined at the start and the conductance is exactly
zero afterwards.

Timing
~~~~~~

The phases come from ideal pulse sources with 5 ns edges. Two cycles of
8 us each run one step:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Use
   * - ``tgap``
     - 60 ns
     - both phases low between p1 and p2, the largest gap allowed
   * - ``tedge``
     - 5 ns
     - every edge
   * - ``tdelay``
     - 20 ns
     - p1d and p2d follow p1 and p2 on both edges, so p1d falls 40 ns
       before p2 rises
   * - ``tsample``
     - 2 us
     - from the start of a cycle to the start of p2's rise
   * - ``tcycle``
     - 8 us
     - one cycle, so p2 lasts 5.935 us between the middles of its edges
   * - ``treset``
     - 1 us
     - end of the reset, inside the first p1
   * - ``thold``
     - 2 us
     - the end of p2 in which the output must be settled

The input is sampled at +0.354 V differential in the first cycle and at
-0.354 V in the second (FS 10^(-3/20), with FS the ``fs`` entry of the
``modulator`` dictionary, 0.5 V). The reference taken in p2d is -0.5 V and
then +0.5 V. Each step therefore moves Cs1 times 0.854 V, and the output
moves by 0.427 V, up from the reset state and then back. The input changes
in the middle of the first p2 and the reference in the middle of the
second p1, when neither is connected.

The transient runs in steps of at most 1 ns on one thread. At 2 ns,
ngspice stopped with a time step too small at a source breakpoint in the
quiet p1 before the second step, depending on where the breakpoint fell.

Figures
~~~~~~~

Each step is taken from OUTP - OUTN as p2 begins to rise (its value
before the step) to OUTP - OUTN as p2 begins to fall (its final value).
The deck prints, each as ``name = number``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Measured
   * - ``slew_v_us``
     - V/us
     - 0.4 times the distance from the turning point to the final value
       over the time between the crossings of 20 % and 60 % of that
       distance, the smaller of the two steps
   * - ``settle_us``
     - us
     - from the middle of p2's rising edge to the last time OUTP - OUTN
       is outside 0.1 % of the step around its final value, interpolated
       between time points, the larger of the two steps
   * - ``switch_kohm``
     - kOhm
     - one transmission gate, on, between VCM and a 100 nA test current,
       at the operating point

When the reference is switched in, the output first jumps away from its
final value through Cs1 and CI1, by about 0.46 V, and then slews back
from that turning point. The levels are measured from the turning point,
and the crossings are taken in the direction of the step only. Measured
from the value before the step instead, the 60 % level would fall where
the input pair of the SKY130 OTA is no longer fully steered, and the
figure would read about 10 % below its slewing rate. The ``slew`` row needs at least 1 V/us and
the ``settling`` row at most 1.89 us, the half period less the 60 ns gap.

The run stops with exit status 1 before it prints any figure when:

- the transient does not reach its end or OUTP, OUTN or TSW is missing
- a step has the wrong sign or is less than half of the 0.427 V that its
  charge gives
- OUTP - OUTN does not cross 20 % and 60 % of a step
- a step is outside 0.1 % of its final value in the last 2 us of its p2

Once a step has the right sign, the output starts at or beyond its
turning point and ends at the final value, so it crosses both levels. The third stop is there for a
measure that fails, and no stand-in reaches it.

While designing, one corner is run on the schematic with::

    signoff sim signoff/sdm_sky130.toml ota_step --schematic --corner slow_hot

Tests
~~~~~

The unit tests (``make unit``, ``tests/ota_step.test``) run the built
deck on a behavioural OTA from ``tests/cases/ota_step`` with level-1
stand-ins for the switches and the bias devices (kp = 2 mA/V^2, so a
switch is 111.6 Ohm and the switching is ideal for the figures). Each
output of the stand-in takes ``gm vid / 2`` up to a clamp current, so it
slews at a known rate and settles with a known time constant. The
positive step runs on ``gup`` and ``iup`` and the negative one on
``gdown`` and ``idown``. Each output also sinks ``gcm (CMC - vcmc)`` and
has ``rout`` to ``cm0``.

.. list-table:: Stand-in values
   :header-rows: 1

   * - Parameter
     - Nominal
     - Meaning
   * - ``gup``, ``gdown``
     - 9 uS
     - transconductance, ``gm``
   * - ``iup``, ``idown``
     - 0.3 uA
     - clamp current of each output, ``i``
   * - ``gcm``
     - 5 uS
     - common-mode transconductance from CMC
   * - ``vcmc``
     - 0.524 V
     - CMC at which the outputs sink nothing, about CMREF of the
       level-1 diode
   * - ``rout``, ``cm0``
     - 1e15 Ohm, 0.9 V
     - output resistance and the voltage it goes to

With beta = 0.630120 and Ceff = 0.579880 pF from the table, the output
first jumps 0.463980 V away from its final value of 0.426986 V. Clamped,
it moves at 2 i / Ceff. It leaves the clamp 2 i / (gm beta) from the
final value and then settles with a time constant Ceff / (gm beta) to the
0.1 % band. The settling figure adds the 20 ns of ``tdelay``. The test
comments work every case out by hand. The runs give:

- the nominal stand-in prints 1.03468 V/us, 1.34337 us and 0.111607 kOhm,
  against 1.03470 V/us, 1.3425 us and 111.607 Ohm by hand
- clamp currents for 1.01 V/us and 0.99 V/us print 1.01001 and 0.990007
- transconductances for 1.880 us and 1.900 us print 1.88091 and 1.90091
- a positive step at 0.25 uA and a negative one at 0.35 uA, and the same
  the other way round, both print 0.862247 V/us and 1.4969 us, the slower
  step's hand figures (0.862247 V/us, 1.4961 us)
- a step with a slow clamp and a fast tail (0.25 uA, 20 uS) and one with
  a fast clamp and a slow tail (0.35 uA, 5 uS) print the slew of the first
  and the settling of the second, 0.862247 V/us and 1.7261 us (1.7252 us
  by hand), in either order
- at gm = 0.3 uS the time constant is 3.07 us and the positive step stops
  the run as never settling
- an output resistance that leaves the first step at 51 % of its charge
  passes, and one that leaves it at 49 % stops the run
- swapped outputs latch at the rails after the reset, and the run stops
  on the second step, which does not move
- a missing ota, one without OUTP and OUTN, one that cannot be evaluated
  after 4 us and one with an unclosed parenthesis each stop the run
- ``make`` fails and leaves no deck when the sizing table has no
  ``integrator1`` dictionary

The level-1 reference switch turns on about 0.7 ns after the middle of
its edge, so every settling figure is about 0.9 ns above its hand value.
The tests take the settling within 5 ns and the slew and switch within
0.5 %. A settling timed from the edge of p2d instead of p2 would be 20 ns
short, and a slew off by a factor of 2 or taken on the wrong edge would
be far outside.

A stand-in that leaves its clamp 0.25 V from the final value
(``ota-step-slew-turn``) prints its clamp's 1.0347 V/us. Its 60 % level
from the value before the step would lie on the exponential tail and give
about 7 % less, so the case tells the two references apart.

Results on SKY130
~~~~~~~~~~~~~~~~~

``signoff run signoff/sdm_sky130.toml`` on commit 7875742 gave these
figures on the extracted OTA
(``build/signoff/sdm_sky130/spec/ota_step/<corner>/run.log``). Both rows
hold at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - ``slew_v_us``
     - 1.163
     - 1.125
     - 1.204
   * - ``settle_us``
     - 1.323
     - 1.534
     - 1.143
   * - ``switch_kohm``
     - 12.86
     - 36.43
     - 4.36

The same deck on the schematic with the OTA sizes of commit cd9eef9, whose
folding sources carry less than the tail, gives 0.814, 0.763 and
0.881 V/us and 1.566, 1.763 and 1.380 us. The settling of the slow_hot
step there agrees with LR-1's 1.56 us after the step only once the
bench's heavier load and real switches are taken out. With 10 Ohm ideal
switches the slow_hot settling is 1.681 us, 82 ns less, and without the
summing-node and output loads of the table it is 1.321 us. LR-1 does not
give its load, and these figures suggest one lighter than the plan's
0.58 pF. The two decks were edited copies of the slow_hot deck and are
not kept.

Quantizer bench
---------------

The ``quant`` bench (``xschem/quant_tb.sch``) clocks the quantizer through
24 decisions at fs = 256 kHz and checks that each one is correct and
settled by its deadline. The input is differential around VCM = vdd/2,
supplies AVDD and DVDD come from ``{vdd}``, and FS is the ``fs`` entry of
the ``modulator`` dictionary of the sizing table (0.5 V on SKY130). Until
the bias block is drawn, VBNQ comes from a stand-in NMOS diode sized as the
preamp tail (role ``tail`` of ``quantizer``) and fed by ``ipre`` (0.5 uA)
from its own supply.

The phases come from the clock generator (``clockgen``), which is driven
by a 256 kHz CLK from ``{vdd}`` with 50 % duty and 2 ns edges. CLK rises
at T/2, so each period T begins with p2 and ends with p1, and the gaps
and edges are whatever the generator gives at the corner. Each output of
the generator also drives the rest of its load in the modulator: the
gates of the ``clock_load`` dictionary (see Clock bench) less those that
the quantizer holds itself, and 40 fF of wiring.

.. list-table:: Loads on the clock outputs besides the quantizer
   :header-rows: 1

   * - Output
     - Gates
   * - P1
     - 12 ``switch_n``, the table's 14 less S1N and S2N
   * - P1B
     - 12 ``switch_p``, the table's 14 less S1P and S2P
   * - P2
     - 12 ``switch_n``, the table's 14 less S3N and S4N
   * - P2B
     - 12 ``switch_p``, the table's 14 less S3P and S4P
   * - P1D
     - 4 ``switch_n``
   * - P1DB
     - 4 ``switch_p``
   * - P2D, P2DB
     - 4 logic inputs each

The latch tail and the precharge devices on P1B and the feedback switches
on P2 are all in the quantizer, so the bench adds none. A ``count`` of
the form ``clock_load p1_switch_n less 2`` takes the quantizer's own
switches off the table's count (Schematics, Testbench devices and table
values).

The input takes its next level in the middle of p2, T/4 into the period,
so the preamp stores its offset in the p2 before every decision, the
first included. The times of each decision are read from P1:

.. list-table:: Times of a decision
   :header-rows: 1

   * - Time
     - Taken as
   * - rise of p1
     - P1 through 50 % of DVDD rising, the first after CLK rises in the
       decision's period
   * - start of p1's fall
     - P1 through 90 % falling, after that rise
   * - deadline
     - T/2 after the rise of p1
   * - next p1
     - P1 through 10 % rising, after the start of the fall

A missing edge stops the run with a line that names the edge and the
decision. The level check of the input is taken where p1 begins to fall
in the fourth decision.

The 24 decisions are two blocks of these twelve levels:

    +1.6 FS, -3 mV, -3 mV, +3 mV, +3 mV, -3 mV,
    -1.6 FS, +3 mV, +1.6 FS, +3 mV, -1.6 FS, -3 mV

Each block therefore holds +3 mV and -3 mV after a small decision of
either sign, +3 mV after -1.6 FS and -3 mV after +1.6 FS (DR-9), and +3 mV
after +1.6 FS and -3 mV after -1.6 FS for the hysteresis. The control
block runs one transient at the small level ``vsmall``, 3 mV in the deck.
The stretch row ``quantizer_1mv`` takes the same ``resolved`` figure at
``vsmall`` = 1 mV (``at = {vsmall = "1m"}`` in the configuration), so
signoff runs the deck a second time at each corner and prints the two
rows side by side. The Monte Carlo of ``quantizer_mc`` runs at 3 mV only.
An earlier form of the deck ran both levels in every run, the Monte Carlo
samples included, and took ``signoff run signoff/sdm_sky130.toml`` to
114.5 core-minutes in ``.ci/run`` on commit fefa6ee.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Unit
     - Measured
   * - ``resolved``
     - 1 or 0
     - 1 when at every deadline DOUT is within 10 % of vdd of the rail of
       the input's sign and DOUTB within 10 % of the other rail, and both
       stay there until the next p1
   * - ``resolve_ns``
     - ns
     - the worst, over the decisions, of the time from the start of p1's
       fall to the last entry of DOUT or DOUTB into its band, interpolated
       between time points; an output that stayed in its band adds
       nothing, and a missed decision counts as its whole window from the
       start of the fall to the deadline
   * - ``preamp_gain``
     - V/V
     - mean OP - ON where p1 begins to fall for +3 mV less its mean for
       -3 mV, over the small prior decisions of both signs, divided by
       6 mV
   * - ``hysteresis_mv``
     - mV
     - the mean difference in OP - ON at the same point between +-3 mV
       after +1.6 FS and after -1.6 FS, divided by the gain; positive
       when a prior decision favours its own sign
   * - ``settle50_pct``, ``settle75_pct``
     - %
     - for +3 mV after -3 mV (the fourth decision), the change of OP - ON
       from the rise of p1 to half and three quarters of the way to the
       start of its fall, as a share of its change up to there
   * - ``grid_step_ns``
     - ns
     - the step of the fine time grid (below)

The resolve time counts from the start of p1's fall because the latch
can decide before p1 is half way down. The hold from the deadline to the
next p1 stands for the DAC switch logic, which takes the bit in p2 and
p2d. It is judged at the time points, at most 5 ns apart there, so a
glitch shorter than one step can pass.

OP - ON is read where p1 begins to fall, so the latch's kickback is not
in it. The bench probes ``xdut.on`` and ``xdut.op``, so the layout must
label ON and OP. The hysteresis is taken from the preamp and does not see
memory in the latches. The small level is the parameter ``vsmall``, so
``--at vsmall=2m`` runs it at +-2 mV.

The integration needs care. With the trapezoidal rule and steps of up to
5 ns, ngspice stepped across the whole regeneration of the dynamic latch
at fast_cold and finished small decisions on the wrong side (Quantizer
design note, Small decisions at fast_cold). The bench therefore uses
Gear integration, steps of up to ``tmax`` (20 ns), and a source VGRID,
which drives only a resistor and adds 128 time points in every period
from 2 ns before p1 begins to fall to 2 ns after the deadline. Where
those lie depends on the generator's delay from CLK and on its gap, so
the control block first runs the transient to T/4 after decision 0,
reads that decision's rise and fall of p1, sets ``tgrid_start`` and
``tgrid_step`` with ``alterparam`` and runs the whole transient again
(signoff keeps a sample's mismatch across the reset, as ``signoff help
spec`` states). A decision whose fall or deadline lies outside the grid
stops the run.

The step is the window plus 4 ns over 128, so it grows with the gap. On
the extracted cells it was 0.33 ns, 0.48 ns and 0.23 ns at tt, slow_hot
and fast_cold (Quantizer design note, Phases from the clock generator).
On the schematic with ideal phases, a grid of 0.5 ns moved the worst
resolve time by at most 0.04 ns against 0.25 ns at the three corners
(edited copies of the decks of commit df167c9, not kept). On the
schematic at tt the worst resolve time was 2.32 ns with no grid
(``signoff sim`` at commit 46bdf03), 4.01 ns with a 0.25 ns grid (commit
3e4aedc) and 4.02 ns with a 0.1 ns grid in an edited copy of the deck of
commit 46bdf03.

The edges of P1 are read at the steps that ngspice takes. In a copy of
the extracted deck of commit e5bc98e at tt with ``.option trtol=1``,
which makes ngspice follow the edges closely, the edge times moved by at
most 0.31 ns and the worst resolve time by 5 ps (8.936 ns against
8.941 ns). The copy is not kept.

The run stops with exit status 1 before it prints any figure when the
transient fails or stops before its end, when DOUT, DOUTB, P1, ON or OP
is missing, when an edge of P1 is missing in the first run or in any
decision, when the grid does not cover a decision, when the input of the
fourth decision is not the small level, when the gain is not positive,
and when OP - ON moves less than 1 uV in p1 of the fourth decision. The
measures only read values at set times or edges, and their results
(``p1_rise``, ``dout_end``, ``level``, ``op_rise`` and the like) are
intermediate values.

The clock generator makes the run two to three times as long.
We ran each nominal +-3 mV deck that ``signoff sim signoff/sdm_sky130.toml
quant --samples 0`` (with and without ``--schematic``) left, again with
``ngspice -b run.sp`` in its folder on one core, and took the user and
system time. "Before" is the bench with ideal phases on commit df167c9,
"after" this bench on commit e5bc98e.

.. list-table:: Time of one run on one core
   :header-rows: 1

   * - Corner
     - Schematic, before
     - Schematic, after
     - Extracted, before
     - Extracted, after
   * - tt
     - 18.1 s
     - 54.8 s
     - 28.0 s
     - 74.7 s
   * - slow_hot
     - 19.0 s
     - 57.8 s
     - 30.4 s
     - 67.8 s
   * - fast_cold
     - 22.0 s
     - 64.2 s
     - 30.8 s
     - 59.2 s

The generator's 58 devices are evaluated at every time point, and the
run has about 15 % more points (36,434 against 31,550 on the schematic
at tt). The loads take 9.8 s of the 59.7 s of an edited copy of the
schematic deck at tt, which took 49.9 s with them left out. The 120
extracted runs of ``quantizer_mc`` therefore take about 134 core-minutes,
against about 60 before.

That overran the CI budget of 120 core-minutes on its own, so the steps
between the decision windows were let grow from 5 ns to 20 ns (``tmax``).
In copies of the extracted tt deck of commit 7e78ec8 with ``rusage all``,
ngspice accepted 22,561 time points and 72,818 iterations at 20 ns
against 36,500 and 102,237 at 5 ns, and the figures of the three corners
moved by at most 0.02 ns in the resolve time and 0.001 in the gain
(``signoff sim signoff/sdm_sky130.toml quant --samples 0`` on that
commit against commit e5bc98e). The time of one run on a loaded machine
fell from 73 s to 57 s at tt in the same copies, and the CI time table of
the landing run gives the whole figure. Loading the outputs with
capacitors of the same gate charge in place of the load devices saved
only 2 % more in a trial (not kept), so the bench keeps the devices.

While designing, one corner is run on the schematic with::

    signoff sim signoff/sdm_sky130.toml quant --schematic --corner tt

Tests
~~~~~

The unit tests (``make unit``, ``tests/quant_bench.test``) run the built
deck on a behavioural quantizer and a behavioural clock generator from
``tests/cases/quant_bench``. The quantizer's preamp output settles with a
time constant toward ``a0 (INP - INN - vos +- hyst/2)``, the sign of the
prior decision choosing the sign of the last term, and it decides on the
sign of OP - ON half way down p1's fall. Its outputs slew to levels a set
margin inside the rails in set times, and DOUT can be sent to the wrong
level for a set span. The clock generator starts each phase's fall a set
delay after CLK leaves a rail and the other phase's rise a set gap after
that fall ends, with linear 5 ns edges, and its clock can be held at a
rail from a set time. At 5 ns of delay and a 20 ns gap its phases are
those of the former ideal sources, 20 ns later. The runs give:

- the clean stand-in (a0 = 100) resolves with 2.9 ns (2.0 ns from P1
  leaving 90 % to its decision and 0.9 of its 1 ns slew), a gain of
  100.00, a hysteresis of 0.000 mV and 100 % settling
- 2.9 mV of offset of either sign resolves +-3 mV and 3.1 mV does not
- at ``vsmall`` = 1 mV, 0.9 mV of offset of either sign resolves and
  1.1 mV does not
- outputs that enter their bands 26.0 ns after p1 begins to fall resolve
  with 26.0 ns, and 28.0 ns after it (DOUT, or DOUTB alone) do not, with
  the whole 27.0 ns window
- a slow rising DOUT and a slow falling DOUT each give 20.0 ns, the worst
- DOUT sent to the wrong level 1 ns after the deadline of the fourth
  decision, or until 1.125 ns before the next p1, fails with 27.0 ns, and
  DOUT sent there 1 ns after the next p1 does not
- outputs settled 9 % inside the rails resolve and 11 % inside do not,
  and the latter run prints no simulator error
- 2 mV and -2 mV of hysteresis print 2.000 mV and -2.000 mV
- a preamp time constant of a quarter of p1, from its rise to the start
  of its fall (1926.125 ns), prints 88.1 % and 96.8 %, the hand values
  88.08 % and 96.79 % to 0.1 %
- a 60 ns gap gives the same 2.9 ns, and a DOUT that slews in 40 ns,
  which misses at 20 ns, resolves there with 38.0 ns
- a generator 60 ns late with a 60 ns gap resolves with 2.9 ns and a grid
  step of 0.55 ns
- a grid placed 0.1 ns after the start of p1's fall or ending 0.1 ns
  before the deadline stops the run, and one 0.1 ns wider than that span
  on each side resolves (deliberate bugs in a copy of the deck)
- a clock held low from the start, held high in p1 of the sixth decision,
  or held low after the last p1 stops the run with the line of the edge
  that is missing
- an inverted preamp, one that does not move in p1 of the fourth decision,
  a stand-in without ON and OP, a missing quantizer or clock generator,
  a missing file, and a stand-in cut off or with a garbled value each stop
  the run with no figure
- ``make`` fails and leaves no deck when the sizing table has no
  ``modulator`` dictionary

When the bench took its phases from the clock generator, the expected
figures of the earlier tests moved by hand-derived amounts only. The
start of p1's fall is now P1 leaving 90 %, 0.5 ns into the stand-in's
fall, so every resolve time and the window are 0.5 ns shorter and the
slewing times that put an output 1 ns inside and outside the window are
the same. The times of the hold cases are 20 ns later, with the generator,
and the next p1 is P1 leaving 10 %, 0.5 ns into its rise. The settling
case takes tau = 481.53125 ns for its new span. The stand-in starts to
slew about 10 ps after it decides, so resolve times are compared to
0.1 ns.

Two tests apply a deliberate bug to a copy of the deck. A transient cut
short at 50 us stops the run with its error line, and so does an input
source whose level at decision 3 is not ``vsmall``.

Results on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

This section is superseded. The quantizer has since been drawn and
changed, and its current figures, on the extracted layout, are in the
Quantizer design note, section Sign-off on the layout. The table below is
the first schematic of approach B, before the buffers and the longer
loads, from::

    signoff sim signoff/sdm_sky130.toml quant --schematic --samples 40 --corner <corner>

on the build of commit 673d9b9, as each nominal run printed it
(``build/signoff/sdm_sky130.sim.quant/spec/quant/<corner>/run.log``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - ``resolved``
     - 1
     - 1
     - 0
   * - ``resolve_ns``
     - 1.57
     - 3.77
     - 42 (missed)
   * - ``preamp_gain``
     - 12.03
     - 13.79
     - 8.54
   * - ``hysteresis_mv``
     - -0.0006
     - -0.0004
     - -0.0015
   * - ``settle50_pct``
     - 99.96
     - 99.38
     - 100.10
   * - ``settle75_pct``
     - 100.03
     - 99.99
     - 100.03

At fast_cold the latches repeated the prior decision on +-3 mV, so the
``quantizer`` row was missed there. The Quantizer design note, Offset
study, gives the Monte Carlo and the cause, and its section Approach B
after the study gives the changes that mended it.

Clock bench
-----------

The ``clock`` bench (``xschem/clock_tb.sch``) drives ``clockgen`` from a
256 kHz CLK and loads each of its eight outputs with the gates that it
drives in the modulator. CLK is a pulse from 0 to vdd with 2 ns edges and
50 % duty, first rising at T/2 (T = 3.90625 us). DVDD comes from ``{vdd}``
through VDVDD, a source that feeds nothing else, so its current is the
clock generator's own.

Loads
~~~~~

Each load device is drawn with ``nfet.sym`` or ``pfet.sym`` and counted
from the ``clock_load`` dictionary of the sizing table (see Schematics,
Testbench devices and table values). The switches are the ``switch_n`` and
``switch_p`` roles of ``integrator1`` (0.84/0.15 um), and the other gates
are roles of ``clock_load`` itself. Sources and drains sit at VCM = vdd/2
from a source of their own, NMOS bodies at VSS and PMOS bodies at AVDD,
another source at ``{vdd}``. The logic inputs on P2D and P2DB are drawn the
same way, as gates with their channel at VCM, and not as inverters. Each
output also carries ``wire`` (40 fF) to VSS.

.. list-table::
   :header-rows: 1

   * - Output
     - Gates (count entry)
   * - P1
     - 14 ``switch_n`` (``p1_switch_n``)
   * - P1B
     - 14 ``switch_p`` (``p1b_switch_p``), 1 ``latch_tail`` n 1/0.15
       (``p1b_latch_tail``), 4 ``precharge`` p 0.42/0.15 (``p1b_precharge``)
   * - P2
     - 14 ``switch_n`` (``p2_switch_n``), 2 ``feedback`` n 0.42/0.15
       (``p2_feedback``)
   * - P2B
     - 14 ``switch_p`` (``p2b_switch_p``)
   * - P1D
     - 4 ``switch_n`` (``p1d_switch_n``)
   * - P1DB
     - 4 ``switch_p`` (``p1db_switch_p``)
   * - P2D
     - 4 ``logic_n`` and 4 ``logic_p``, n and p 0.42/0.15 (``p2d_logic``)
   * - P2DB
     - 4 ``logic_n`` and 4 ``logic_p`` (``p2db_logic``)

Timing
~~~~~~

The transient runs 4.75 periods (18.555 us). CLK rises at 0.5 T, 1.5 T,
2.5 T and 3.5 T. The first period settles from the operating point, the
current is averaged over the three periods from 1.5 T to 4.5 T, and the
timing is taken in the last period, from the middle of its p1 (3.75 T)
through the middle of its p2 (4.25 T) to the middle of the next p1
(4.75 T). ngspice runs with ``trtol=1`` and steps of at most 1 ns.

A true phase is off below 10 % of DVDD and a complement is off above 90 %.
An output switches at its own threshold, 10 % for P1, P1D, P2 and P2D and
90 % for P1B, P1DB, P2B and P2DB. A phase and its complement together turn
off at the later of their two switching times and turn on at the earlier
one. From these:

- the gap from A to B runs from A and AB turning off to B and BB turning on
- the lag of P1D is the time from P1 and P1B turning off to P1D and P1DB
  turning off, and the lag of P2D likewise
- an edge runs from 10 % to 90 % of DVDD, rising or falling, and every
  output has one of each in the period

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Unit
     - Measured
   * - ``gap_p1p2_ns``, ``gap_p2p1_ns``
     - ns
     - the non-overlap gaps, p1 to p2 around the fall of CLK and p2 to p1
       around its rise
   * - ``gap_min_ns``, ``gap_max_ns``
     - ns
     - the shorter and the longer of the two
   * - ``delayed_min_ns``
     - ns
     - the shorter of the gaps from P1D to p2 and from P2D to p1
   * - ``lag_min_ns``
     - ns
     - the shorter of the two lags
   * - ``edge_max_ns``
     - ns
     - the longest of the 16 edges
   * - ``supply_ua``
     - uA
     - mean current out of VDVDD over the three whole periods

The run stops with exit status 1 before it prints any figure when:

- the transient does not reach its end or an output or the DVDD current
  is missing
- an output is on the same side of half of DVDD in the middles of two
  neighbouring half periods, so it does not toggle with CLK
- a true phase is not within 10 % of its rails in the middles of p1, p2
  and the next p1, high in its own half period
- a complement is not at the other rail from its phase at those three
  points, which is the case of a complement that follows its phase
- an output does not cross 10 % or 90 % of DVDD in the half period around
  an edge of CLK, or crosses either level more than once there
- P1D turns off before P1, or P2D before P2

A negative gap is printed, and the rows fail on it. The crossings are
found between time points, so a glitch shorter than one time step is not
seen. The middles of the half periods are the only points where the level
of an output is judged. An output delayed by more than T/4 therefore
reads as one at the wrong level.

The step control matters here. On the extracted clock generator at
fast_cold, the default ``trtol`` of 7 read the longest edge as 1.83 ns and
the shorter gap as 23.47 ns, against 1.30 ns and 24.32 ns from a run with
forced time points every 0.05 ns for 300 ns after each edge of CLK in the
last period. With ``trtol=1`` the deck gives 1.31 ns and 24.27 ns, and
every other figure within 0.05 ns of that run. These were edited copies of
the fast_cold deck that ``signoff sim`` wrote for the bench of commit
deb27f3, and they are not kept.

While designing, one corner is run with::

    signoff sim signoff/sdm_sky130.toml clock --corner tt

Rows
~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - ``clock_gap``
     - ``clock.gap_min_ns``
     - at least 20 ns
   * - ``clock_gap_max``
     - ``clock.gap_max_ns``
     - at most 60 ns
   * - ``clock_delayed``
     - ``clock.delayed_min_ns``
     - at least 10 ns
   * - ``clock_edge``
     - ``clock.edge_max_ns``
     - at most 5 ns
   * - ``clock_current``
     - ``clock.supply_ua``
     - at most 0.78 uA

Each row names the cell ``clockgen``. The current limit is the clock
generator's share of the 0.8 uA budget line for the clock generator and
latches: the quantizer's latches draw 13.2 nA of it (Clock generator,
Current budget), which leaves 0.787 uA, rounded down.

Tests
~~~~~

The unit tests (``make unit``, ``tests/clock_bench.test``) run the built
deck on a behavioural ``clockgen`` from ``tests/cases/clock_bench``, with
level-1 stand-ins for the load devices. Each output of the stand-in is a
pulse whose 10 % crossings (90 % for a complement) fall at set times with
set 10-90 % edges, so every figure is known by hand. In p1 a switch
charges 1 pF from DVDD and in p2 another empties it, so DVDD gives
C vdd each period. The nominal stand-in has gaps of 35 ns (p1 to p2) and
45 ns, P1D 12 ns and P2D 16 ns behind their phases and 1 ns edges. Times
are compared with the hand values to 0.05 ns and the current to 2 %.
The runs give:

- the nominal stand-in prints 35, 45, 35, 45, 23, 12 and 1 ns and
  0.460832 uA, against 0.4608 uA by hand
- a gap of 20 ns prints 20 and one of 19 ns prints 19, and a gap of 60 ns
  prints 60 and one of 61 ns prints 61
- P2D off 10 ns before p1 rises prints 10, and 9 ns before prints 9
- an edge of 5 ns prints 5, and one of 6 ns prints 6
- gaps of 45 ns and 35 ns, the other way round from the nominal, print
  35 and 45, and the smaller delayed gap (19 ns, from P2D) is taken
- lags of 20 ns and 8 ns print a lag of 8 ns and a delayed gap of 15 ns
- a 3 ns rise of P1 with a 2 ns fall of P2DB, and the other way round,
  both print 3 ns
- P1B or P1 turning off 3 ns late both shorten the p1 to p2 gap to 32 ns
  and the lag to 9 ns, and P2B or P2 turning on 2 ns early both shorten it
  to 33 ns, with the p2 to p1 gap still 45 ns
- at vdd = 1.62 V the current is 0.414749 uA (0.41472 uA by hand) and with
  2 pF 0.921663 uA (0.9216 uA)
- outputs that never toggle, P2DB held high, P1DB a copy of P1D, P1D or P2D
  3 ns ahead of its phase and a 3 ns dip of P1 100 ns into p1 each stop
  the run with their message and no figure
- a transient cut short at 10 us (a deliberate bug in a copy of the
  deck), a stand-in without the P2D port, one that leaves P2D undriven, a
  missing ``clockgen``, a missing file and a garbled value each stop the
  run
- ``make`` fails and leaves no deck when the sizing table has no
  ``clock_load`` dictionary

In two cases an edge or a lag reads 0.01 ns long (1.01 ns for a 1 ns edge
with a 19 ns gap, and 8.01 ns for an 8 ns lag), which the 0.05 ns
tolerance holds. We have not traced where ngspice loses that time point.
A gap taken at the wrong threshold would be 0.8 ns out with these 1 ns
edges, and one taken from the wrong one of a phase and its complement 2 ns
or 3 ns out in the skewed cases. An edge taken on the wrong level or a
current over the wrong span would be far outside.

Results on SKY130
~~~~~~~~~~~~~~~~~

``signoff sim signoff/sdm_sky130.toml clock -j 1`` on commit 8f51ba0 gave
these figures on the extracted ``clockgen``
(``build/signoff/sdm_sky130.sim.clock/spec/clock/<corner>/run.log``). The
four rows are met at every corner. By the times at which the logs were
written, a corner took 11 s to 15 s of one core after the extraction, so
the bench adds under a core-minute to a sign-off run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - ``gap_p1p2_ns``
     - 36.42
     - 53.79
     - 24.27
   * - ``gap_p2p1_ns``
     - 37.03
     - 54.69
     - 24.69
   * - ``delayed_min_ns``
     - 25.73
     - 38.35
     - 17.02
   * - ``lag_min_ns``
     - 9.60
     - 13.70
     - 6.60
   * - ``edge_max_ns``
     - 1.73
     - 2.72
     - 1.31
   * - ``supply_ua``
     - 0.576
     - 0.515
     - 0.641

The gaps span 24.27 ns to 54.69 ns, inside the 20 ns to 60 ns window with
4.3 ns and 5.3 ns to spare. The schematic, which has no wiring
capacitance, gives gaps of 20.34 ns and 20.36 ns at tt (``signoff sim
signoff/sdm_sky130.toml clock --schematic --corner tt`` on the bench of
commit deb27f3).

Bias bench
----------

The ``bias`` bench (``xschem/bias_tb.sch``) measures the bias cell against
the devices that its outputs drive. The extracted ``bias`` cell (``xdut``)
takes IBIAS from an ideal 0.5 uA source and AVDD from ``{vdd}``. Each output
drives replicas of the devices it biases in the modulator, sized from the
``ota`` and ``quantizer`` dictionaries and placed at the drain voltages
they see there. The replicas are testbench devices, so their names and
operating points are the same on the schematic and on the extracted cell.
They are drawn with ``apart=true``, one device a finger, because that is
how the extracted OTA and quantizer hold them (see Schematics, Testbench
devices and table values).

.. list-table:: Replicas
   :header-rows: 1

   * - Output
     - Devices (role)
     - Where they sit
   * - VBN
     - MT1, MT2 (``ota`` ``tail``)
     - each below an input pair (MI1 to MI4, ``input``) with its gates at
       VCM = vdd/2, so its drain is at the OTA's tail voltage
   * - VBP
     - MS1 (``psource``)
     - from VDD into F1, which feeds the input device MI1 and the cascode
       MC1
   * - VCP
     - MC1 (``pcasc``)
     - from F1 to OUT1, which VOUT1 holds at VCM
   * - VCN
     - MN1 (``ncasc``)
     - from OUT1 to N1
   * - CMREF
     - MK1 (``nsink``)
     - from N1 to VSS
   * - VBNQ
     - MQT (``quantizer`` ``tail``)
     - below the preamp pair MQI1, MQI2, each closed gate to drain as in
       p2 and loaded by its diode and cross-coupled devices (MQD1, MQD2,
       MQC1, MQC2)

MI1 takes half of the tail from F1, so MC1 carries isource - itail/2 as in
the OTA. The other input devices drain into F2, which BF2 holds at V(F1),
so that every input device sees the same drain voltage. Three more devices
of each of ``psource``, ``pcasc`` and ``ncasc``, with drain and source on
their rail, give VBP, VCP and VCN the gate load of four sources and four
cascodes in the start-up transient. CMREF drives the sink replica alone,
because the switched-capacitor network that it feeds in the modulator is
not drawn yet.

Zero-volt sources measure the currents: VAVDD the cell's AVDD current, VIB
the IBIAS current, VMT1, VMS1, VMK1 and VMQ the tail, source, sink and
preamp tail, and VOUT1 what is left over at the output node.

Figures
~~~~~~~

The deck prints, each as ``name = number``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Measured
   * - ``supply_ua``
     - uA
     - AVDD current of the cell plus the IBIAS current
   * - ``itail_ua``, ``isource_ua``, ``isink_ua``, ``ipre_ua``
     - uA
     - currents of MT1, MS1, MK1 and MQT
   * - ``folding_ratio``
     - ratio
     - ``isource_ua`` over ``itail_ua``
   * - ``vbn_v``, ``vbp_v``, ``vcn_v``, ``vcp_v``, ``vbnq_v``, ``cmref_v``
     - V
     - each output, from VSS
   * - ``margin_tail_mv``, ``margin_source_mv``, ``margin_pcasc_mv``,
       ``margin_ncasc_mv``, ``margin_sink_mv``, ``margin_pretail_mv``
     - mV
     - saturation margin of MT1, MS1, MC1, MN1, MK1 and MQT, \|vds\| - \|vdsat\|
       from the device's operating point
   * - ``sat_margin_mv``
     - mV
     - the least of the six margins
   * - ``cm_error_mv``
     - mV
     - the output common-mode shift that CMREF gives, positive when the
       outputs sit above VCM
   * - ``mirror_error_pct``
     - %
     - the worst of the four currents against the current that the finger
       counts give, as ``100 * abs(measured / expected - 1)``
   * - ``startup_us``
     - us
     - time from the start of the supply ramp until every output stays
       within 2 mV of its operating point

The common-mode error is taken at the output node. VOUT1 carries what the
cascode MC1 brings less what the sink takes. The common-mode loop moves CMC
by that current over the sink's gm to balance it, and with a gain of one
from the output common mode to CMC, as in the ``ota_step`` bench, the
outputs move as far. The figure is therefore the current in VOUT1 over the
gm of MK1.

The expected currents come from the ``bias`` dictionary, as the bias cell
document's Circuit section derives them. One tail finger at VBN carries
``ibias`` times the ``ref`` stack over the ``ref`` fingers, a stack of n at
VBN or VCP carries 1/n of its unit, and each replica has the finger count
of its role. For 0.5 uA of IBIAS this gives 0.8 uA in the tail, 1.0 uA in
the source, 0.533 uA in the sink and 0.5 uA in the preamp tail. The
measured ratio is taken against the IBIAS current in VIB.

The start-up runs a transient of 200 us with steps of at most 100 ns from
every node at zero (``uic``). AVDD and IBIAS rise together from zero over
1 us, and the replicas' supply rises with AVDD. For each output the deck
finds the last time point outside 2 mV of its operating point and
interpolates to the band between it and the next point. The start-up
figure is the latest of the six. The transient runs to twice the row's
limit, so that a slow start prints a figure that fails the row, and only
a bias that is still off at 200 us stops the run.

The run stops with exit status 1 before it prints any figure when:

- the operating point or a probe of a replica fails
- the operating point is not at the full supply, which is what ngspice
  returns when Newton's method, gmin stepping and source stepping all fail
  and it falls back on a transient of the supply ramp
- the IBIAS current or a replica's current is not positive, or the sink
  replica has no gm
- the transient fails or stops before its end
- an output is still outside its band at the end of the transient, so the
  bias never starts

One run takes 2.5 s to 3.5 s of one core per corner on the extracted cell,
model loading included (ngspice on signoff's decks of commit 68fd8dd). While
designing, one corner is run with::

    signoff sim signoff/sdm_sky130.toml bias --corner tt

Rows
~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Where the limit comes from
   * - ``bias_current``
     - ``supply_ua``
     - at most 1.0 uA
     - the budget line for the bias branches with IBIAS (aralayout
       architecture, Budgets)
   * - ``bias_startup``
     - ``startup_us``
     - at most 100 us
     - see below
   * - ``folding_ratio``
     - ``folding_ratio``
     - at least 1.2
     - the folding sources against the tail (aralayout architecture, OTA)
   * - ``bias_saturation``
     - ``sat_margin_mv``
     - at least 50 mV
     - see below

The modulator benches let the loop settle for 64 clock periods (250 us)
before they take data (aralayout architecture, Budgets). We ask the bias to
be up within 100 us of the supply, so that most of that settling already
runs on the final bias.

A bias output that leaves the device it drives out of saturation must
fail the bench, so ``bias_saturation`` holds the least of the six margins.
The model passes smoothly from triode to saturation around vdsat, and a
device at vdsat has not yet reached its saturated output resistance, so
the row asks for 50 mV above it on every replica. The row adds no run,
because the bench already prints the figure.

Tests
~~~~~

The unit tests (``make unit``, ``tests/bias_bench.test``) run the built deck
on stand-in bias cells from ``tests/cases/bias_bench``, with level-1
replicas that have no lambda, body effect or capacitance. Each output of
the stand-in settles as an RC toward its own value, which follows AVDD
while the supply rises, and AVDD draws a set current. Every current and
margin then follows from the square law, and the start-up time from the RC
and the ramp. The test comments work each case out by hand. The runs give:

- the nominal stand-in prints every figure within 0.01 % (currents,
  voltages and ratio), 0.01 mV (margins), 0.001 mV (common-mode error),
  0.001 % (mirror error) and 0.5 % (start-up, 6.8886 us by hand) of its
  hand value. Its sink carries 0.6 uA, 12.5 % above the 0.533 uA that the
  finger counts give, and that is its mirror error
- supply currents of 0.99 uA and 1.01 uA, sink margins of 51 mV and
  49 mV, folding ratios of 1.21 and 1.19, and start-up times of 99 us and
  101 us each print their own value
- a sink at 60 mV with the source at 80 mV, and the other way round, both
  print 60 mV for the least margin
- VCN = 0.6 V puts the sink in triode, and its margin prints -58.782 mV
- CMREF 1 mV high and 1 mV low print -0.996 mV and +1.004 mV
- a tail 20 % high with a source 15 % low, and a tail 15 % high with a
  source 20 % low, both print 20 %
- VBN or CMREF on the longest time constant, in either order, sets the
  start-up time
- a stand-in whose bistable enable starts it in the operating point but
  leaves it off when it rises from zero stops the run as never starting
- a stand-in that leaves VCN undriven stops the run at the supply check,
  and one without the VCP port, one with a garbled value, a missing bias
  cell and a missing file each stop the run
- ``make`` fails and leaves no deck when the ``bias`` dictionary has no
  ``cmref_feed`` stack

Results on SKY130
~~~~~~~~~~~~~~~~~

``signoff sim signoff/sdm_sky130.toml bias`` on commit 5979bb6 gave these
figures on the extracted bias cell
(``build/signoff/sdm_sky130.sim.bias/spec/bias/<corner>/run.log``). The
four rows are met at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - ``supply_ua``
     - 0.81912
     - 0.81863
     - 0.81987
   * - ``itail_ua``
     - 0.78328
     - 0.77489
     - 0.78455
   * - ``isource_ua``
     - 0.96014
     - 0.93784
     - 0.99041
   * - ``isink_ua``
     - 0.5419
     - 0.54885
     - 0.52642
   * - ``ipre_ua``
     - 0.49314
     - 0.48489
     - 0.49131
   * - ``folding_ratio``
     - 1.2258
     - 1.2103
     - 1.2624
   * - ``vbn_v``
     - 0.59162
     - 0.56915
     - 0.62336
   * - ``vbp_v``
     - 0.65891
     - 0.5557
     - 0.75079
   * - ``vcn_v``
     - 0.76772
     - 0.7931
     - 0.75223
   * - ``vcp_v``
     - 0.64663
     - 0.50196
     - 0.77838
   * - ``vbnq_v``
     - 0.59122
     - 0.57224
     - 0.61907
   * - ``cmref_v``
     - 0.59921
     - 0.5821
     - 0.62511
   * - ``margin_tail_mv``
     - 273.56
     - 219.94
     - 322.04
   * - ``margin_source_mv``
     - 113.64
     - 157.85
     - 60.132
   * - ``margin_pcasc_mv``
     - 619.42
     - 464.63
     - 787.57
   * - ``margin_ncasc_mv``
     - 656.38
     - 510.3
     - 804.46
   * - ``margin_sink_mv``
     - 110.55
     - 140.32
     - 82.751
   * - ``margin_pretail_mv``
     - 137.48
     - 66.169
     - 192.34
   * - ``sat_margin_mv``
     - 110.55
     - 66.169
     - 60.132
   * - ``cm_error_mv``
     - 2.7332
     - 0.17837
     - 6.3919
   * - ``mirror_error_pct``
     - 3.9859
     - 6.2158
     - 1.9307
   * - ``startup_us``
     - 35.736
     - 35.731
     - 35.985

The least margin is 60.1 mV, the source at fast_cold. On commit 4f98699,
before the quantizer's preamp tail had two fingers and its loads half
their length (Quantizer, Preamp tail headroom), the preamp tail kept
56.5 mV, -11.1 mV and 116.8 mV at tt, slow_hot and fast_cold and carried
0.530 uA, 0.492 uA and 0.528 uA. In p2 the loads put the preamp's gates,
and with them the tail's drain, so low at slow_hot that the tail sat
11 mV inside triode. The supply current is 0.052 uA to 0.053 uA lower
than on that commit, because the VBNQ branch now runs at half its current.
The OTA replicas' figures moved by no more than the redrawn bias cell
moved them (Bias cell, Sign-off).

The preamp replica was checked against the quantizer itself on both
commits. A scratch deck, not kept, held the quantizer and the bias cell
as ``signoff extract`` wrote them, the quantizer in p2 with its inputs at
VCM and VBNQ from the bias cell. On commit 68fd8dd its tail sat at
0.157 V, 0.108 V and 0.196 V with saturation voltages of 0.101 V,
0.119 V and 0.079 V, margins of 56.5 mV, -11.1 mV and 116.8 mV, and
carried 0.530 uA, 0.492 uA and 0.528 uA at tt, slow_hot and fast_cold.
On commit 5979bb6 the same deck gave 0.214 V, 0.156 V and 0.252 V, with
saturation voltages of 0.076 V, 0.090 V and 0.060 V, margins of 137.5 mV,
66.2 mV and 192.3 mV, and 0.493 uA, 0.485 uA and 0.491 uA. Both agree with
the bench to 0.04 mV and 0.001 uA. The OTA replicas agree in the same way
with the bias cell document's deck of two extracted OTAs on commit
ce9918c (Margins and currents with two OTAs): tail and source currents to
0.001 uA, and the source margins to 1 mV. Its CMC offset of +2.7 mV,
+0.2 mV and +6.1 mV compares with the bench's common-mode error of
2.73 mV, 0.18 mV and 6.39 mV, which takes the sink's gm at CMREF rather
than closing the loop.

VBP is the last output at every corner. It follows AVDD up during the ramp,
and the 0.1 uA of the VBP branch then pulls it down through the gates of
four sources, so the start-up hardly depends on the corner. The worst
mirror is the source at tt and slow_hot (4.0 % and 6.2 % low), where its
drain sits lower than its diode's, and the tail at fast_cold (1.9 % low).
The preamp tail is 1.4 %, 3.0 % and 1.7 % low.
