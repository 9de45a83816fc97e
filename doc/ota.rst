Integrator OTA
==============

Both integrators use one OTA cell, ``ota``, at the same bias. It is a
single-stage folded cascode with an NMOS input pair, PMOS folding sources,
PMOS and NMOS cascodes and NMOS sinks. The load capacitance compensates it,
so there is no Miller capacitor. The sinks' gates are the common-mode
control CMC, brought out as a pin: the switched-capacitor common-mode
network belongs to the integrator, and the ``ota`` bench closes the loop
with a controlled source instead.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Description
   * - INP, INN
     - inputs; INP going up takes OUTN down
   * - OUTP, OUTN
     - outputs
   * - CMC
     - common-mode control, the gates of the NMOS sinks
   * - VBN
     - gate of the tail, from an NMOS diode of the bias block
   * - VBP
     - gate of the PMOS folding sources
   * - VCN, VCP
     - gates of the NMOS and PMOS cascodes
   * - VDD, VSS
     - supply and ground; VSS is the only net that taps the substrate

Sizing
------

Every size and current is in the ``ota`` dictionary of
``kits/<kit>/sizes.tcl``, which the schematic and the layout both read.

.. list-table:: SKY130 sizes (one finger's w and l, fingers per device)
   :header-rows: 1

   * - Devices
     - Role
     - w (um)
     - l (um)
     - Fingers
   * - M1, M2
     - input pair
     - 5
     - 2
     - 4
   * - M0
     - tail
     - 2
     - 2
     - 2
   * - M3, M4
     - PMOS folding sources
     - 8
     - 8
     - 2
   * - M9, M10
     - PMOS cascodes
     - 8
     - 0.5
     - 2
   * - M7, M8
     - NMOS cascodes
     - 4
     - 0.5
     - 2
   * - M5, M6
     - NMOS sinks
     - 4
     - 12
     - 2

The tail is set to 0.8 uA and each folding source to 1.0 uA (``itail`` and
``isource``). As drawn, with 0.25 V across a source against about 0.6 V
across the diode that sets its gate, the operating point of the schematic
gives 0.77 uA in the tail and 0.96 uA in each source, so each source
carries 1.243, 1.250 and 1.239 times the tail at tt, slow_hot and
fast_cold. The rest, 0.58 uA, runs down each output branch. When a large
step steers the whole tail into one input device, that side's cascode
still carries 0.19 uA and its folding node stays up, so the outputs slew
at the tail current over their load. With less than the tail in each
source the folding node collapses and only the sink pulls that output,
which halved the slew rate of the earlier sizes (LR-1).

The tail is set by that slew rate and by the settling that follows it.
As integrator 1 in p2 the OTA drives about 0.58 pF on each output from the
integrator's capacitors, and its own drains add to that. The input pair
is in weak inversion, where gm is at most I/(n Ut), about 21 /V at 85 C,
so 0.39 uA a side gives 8.1 uS at slow_hot. Because each source must carry
1.2 times the tail, the OTA draws 2.4 times its tail current, and 0.8 uA
is close to the most that stays under 2 uA. The OTA draws 1.91 uA to
1.93 uA from VDD. Its bias comes from the bias cell, which the plan's
budget books on a line of its own (1.0 uA for IBIAS and every branch,
shared by both OTAs, the preamp and the common-mode reference). The
2 uA holds with that booking. Charged with a third of the bias line, an
OTA would come to about 2.25 uA.

The input pair is 40 um2 a side because its flicker noise falls inside
the 1 kHz band. The sources and sinks carry 0.96 uA and 0.58 uA, and
their flicker noise referred to the input grows with their current over
their length squared. The sinks are therefore 12 um long and the sources
8 um, each twice as wide as before so that the saturation voltage stays
where it was. At the earlier lengths (6 um and 4 um) these currents gave
25.0 uV rms of in-band flicker noise, 17.0 uV of it from the sinks; at
the present lengths the OTA gives 17.6 uV rms (Benches, Noise). The
cascodes are short (0.5 um) to keep the capacitance at the folding nodes
and outputs low. Their gates are set so that each sink keeps
``vmargin_n`` (0.2 V) across it and each source ``vmargin_p`` (0.25 V).
The extra 0.05 V at the sources is headroom for the larger current: at
slow_hot a source now has 0.250 V across it against a saturation voltage
of 0.129 V, where the earlier sizes had 0.199 V against 0.148 V. The
price is 0.05 V of the upper output swing.

The ``ota`` bench on the extracted cell (Benches, OTA bench) gives a DC
gain of 73.3 dB at slow_hot to 79.6 dB at fast_cold, above the plan's
66 dB to 72 dB aim. The PMOS branch sets the output resistance. The gain
stays at least 60 dB over a differential output of +-0.954 V at slow_hot,
against the 1.6 FS plus 10 % (+-0.88 V with FS = 0.5 V) that the first
integrator needs. The unity-gain bandwidth into 0.6 pF is 1.96 MHz at
slow_hot, 2 % short of the plan's 2 MHz, with 79.2 degrees of phase
margin. The settling below, for which that bandwidth target stands, holds
with 0.36 us to spare. Every figure is from ``signoff run
signoff/sdm_sky130.toml`` on commit 7875742
(``build/signoff/sdm_sky130/report.json`` and the run logs under
``build/signoff/sdm_sky130/spec/``).

.. list-table:: Extracted OTA
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - DC gain (dB)
     - 76.51
     - 73.31
     - 79.59
   * - swing, negative and positive edge (V)
     - +-1.169
     - +-0.954
     - +-1.382
   * - unity-gain frequency (MHz)
     - 2.37
     - 1.96
     - 3.02
   * - phase margin (degrees)
     - 78.3
     - 79.2
     - 77.5
   * - supply current (uA)
     - 1.925
     - 1.932
     - 1.912
   * - slew rate as integrator 1 (V/us)
     - 1.163
     - 1.125
     - 1.204
   * - settling to 0.1 % as integrator 1 (us)
     - 1.323
     - 1.534
     - 1.143

Large steps
-----------

The ``ota_step`` bench (Benches, OTA step bench) runs the extracted OTA as
integrator 1 in p2, with the plan's capacitors, transmission-gate
switches of 36.4 kOhm at slow_hot and the worst -3 dBFS step each way. The
``slew`` row asks for 1 V/us and the ``settling`` row for 1.89 us, the
half period less the 60 ns gap. The OTA meets them with 1.125 V/us and
1.534 us at slow_hot. The same bench on the schematic with the sizing
table of commit cd9eef9, before this change, gives 0.76 V/us and 1.76 us at
slow_hot (0.81 V/us and 0.88 V/us at tt and fast_cold), so the slew row
fails there. Its slope falls as the folding node collapses, and measured
from the value before the step instead of the turning point it reads
0.50 V/us.

Run on the bias cell
--------------------

Both benches bias the OTA from a stand-in network of diodes, ideal
current sources and margin sources (Benches, OTA bench). To run the OTA
on the bias cell instead, ``make study-bias`` has
``studies/bias/decks.tcl`` write copies of the built ``ota`` and
``ota_step`` decks to ``build/study/bias``, with the stand-in network
replaced by an instance of ``bias`` and 0.5 uA into IBIAS. It then
simulates the copies with ``signoff sim`` on the extracted OTA and bias
cell at the three corners, through the ``ota_deck`` and ``ota_step_deck``
entries of the configuration's ``[vars]``. The stand-in network's own
supply VBIAS feeds the cell, and ``supply_ua`` is still the OTA's current
alone. In the ``ota_step`` copy CMREF comes from the cell and not from the
stand-in's diode, and the linear common-mode source works around the
cell's CMREF.

The script names each stand-in by its element and nodes. It stops with a
message when a stand-in is missing or there twice, when the deck has no
single instance of the OTA or no VBIAS, and when any other element is
still on a net of the cell or of the stand-ins. A change to a bench
therefore cannot leave part of the stand-in in the copy.
``tests/bias_study.test`` checks each refusal on hand-written decks, and
checks that each built deck's copy holds exactly one ``bias`` instance,
no stand-in and its DUT line unchanged.

The figures below are from ``make study-bias BIAS_BENCHES="ota ota_step"``
on commit 5b65bd1 (``build/study/bias/<bench>.log`` and each run's
``run.log`` under ``build/study/bias/<bench>/spec``). The stand-in figures
are from ``signoff sim signoff/sdm_sky130.toml ota ota_step`` on the same
commit and equal those of the table above. The two benches took 171 s on
two cores, 4.2 core-minutes.

.. list-table:: Extracted OTA on the extracted bias cell (stand-in in brackets)
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - DC gain (dB)
     - 75.58 (76.51)
     - 76.53 (73.31)
     - 71.11 (79.59)
   * - swing, each edge (V)
     - +-1.201 (+-1.169)
     - +-0.907 (+-0.954)
     - +-1.482 (+-1.382)
   * - unity-gain frequency (MHz)
     - 2.39 (2.37)
     - 2.00 (1.96)
     - 2.93 (3.02)
   * - phase margin (degrees)
     - 77.8 (78.3)
     - 79.1 (79.2)
     - 75.2 (77.5)
   * - supply current (uA)
     - 1.920 (1.925)
     - 1.876 (1.932)
     - 1.981 (1.912)
   * - slew rate as integrator 1 (V/us)
     - 1.174 (1.163)
     - 1.151 (1.125)
     - 1.176 (1.204)
   * - settling to 0.1 % as integrator 1 (us)
     - 1.308 (1.323)
     - 1.503 (1.534)
     - 1.155 (1.143)

The gain, slew and settling rows are met at every corner on the bias
cell. The swing at slow_hot stays above the
+-0.88 V that the first integrator needs, and the unity-gain frequency
there now reaches the plan's 2 MHz. These are the figures of the scratch
decks in the Bias cell document (The OTA with the bias cell) to the digits
given there, except the settling at fast_cold, which those decks put at
1.156 us. We did not trace that 0.4 ns.

The gain and the swing move because the cell's cascode gates do not leave
exactly ``vmargin_n`` and ``vmargin_p`` across the sinks and sources. With
the cell the sinks keep 0.245 V and the sources 0.285 V at slow_hot, and
0.147 V and 0.161 V at fast_cold (Bias cell, Margins and currents with two
OTAs). The stand-in decks run at those margins, with
``signoff sim signoff/sdm_sky130.toml ota --corner slow_hot --at
vmargin_p=0.285 --at vmargin_n=0.245`` and the same at fast_cold with
0.161 V and 0.147 V on the same commit, give:

- at slow_hot 76.04 dB and +-0.905 V, which is 2.7 dB of the 3.2 dB
  gained and a swing within 2 mV of the cell's
- at fast_cold 72.56 dB and +-1.492 V, which is 7.0 dB of the 8.5 dB lost
  and a swing within 10 mV of the cell's

The rest of the gain follows the current in each source, which sets the
output resistance of the PMOS branch. At the same margins the cell's
sources carry 3 % less than the stand-in's at slow_hot (0.938 uA against
0.969 uA, half of ``supply_ua``) and 4 % more at fast_cold (0.990 uA
against 0.943 uA), and the gain is 0.5 dB higher and 1.5 dB lower. The
slew rate and the settling move by at most 2.3 %.

The gain fault
--------------

The ``short_input_pair`` fault cuts the input pair to the kit's minimum
length in the sizing table. The plan expected the gain to fall by 10 dB to
15 dB, because the short input devices would set the folding-node
resistance. It falls by about 8 dB, to 68.6, 66.6 and 72.0 dB at tt,
slow_hot and fast_cold, so the gain row still holds and the fault is not
caught.

The operating point of the schematic shows why. The figures below were
read from copies of the ``ota`` bench's schematic decks on commit 7875742
(``signoff sim signoff/sdm_sky130.toml ota --schematic``), with a control
block that prints each device's gm, gmbs and gds at the operating point;
the copies are not kept. Each folding node is
loaded by the input device and the folding source, and the PMOS cascode
multiplies that node's resistance by its own gain A9 = (gm9 + gmbs9) /
gds9. The half-circuit gain is gm1 (Rup || Rdown), with Rup = A9 / (gds1 +
gds3) and Rdown the resistance of the NMOS cascode and sink.

.. list-table:: Folding node at the operating point of the schematic
   :header-rows: 1

   * - Quantity
     - tt
     - slow_hot
     - fast_cold
   * - gm1 (uS)
     - 9.54
     - 8.06
     - 11.83
   * - gds1, designed pair (nS)
     - 60.7
     - 53.8
     - 71.4
   * - gds1, pair at 0.15 um (nS)
     - 413.9
     - 350.5
     - 432.1
   * - gds3 (nS)
     - 88.0
     - 98.1
     - 81.6
   * - A9
     - 163.5
     - 146.4
     - 192.3
   * - Rdown (MOhm)
     - 1934
     - 1530
     - 2094
   * - gain from these, designed (dB)
     - 76.5
     - 73.6
     - 79.4
   * - gain from these, at 0.15 um (dB)
     - 68.6
     - 66.7
     - 71.9
   * - bound at 0.15 um, gds3 = 0 and Rdown infinite (dB)
     - 71.6
     - 70.5
     - 74.8

The short pair multiplies the folding-node conductance by 2.95 at
slow_hot, from 152 nS to 448 nS, of which the short device is 78 %.
That takes Rup down by 9.4 dB and the gain, with Rdown in parallel, by
6.9 dB. The faulted gain cannot fall below gm1 A9 / gds1, the short
device's own gain of 23 times the cascode's gain, whatever the source
does, and that bound is 70.5 dB at slow_hot. The fault can therefore fail
the row only through a smaller A9, which lowers the designed gain with it.
Three attempts on the present OTA, each built and extracted with and
without the fault by ``make study-gain-fault`` on commit 7875742 (patches
in ``studies/gain_fault``, logs in ``build/study/gain_fault``), bear this
out.

.. list-table:: Attempts (DC gain in dB at tt, slow_hot and fast_cold, extracted)
   :header-rows: 1

   * - Attempt
     - Designed
     - With the fault
   * - 1. The OTA as drawn
     - 76.5, 73.3, 79.6
     - 68.6, 66.6, 72.0
   * - 2. Stiffer sources, 16 um by 16 um
     - 76.6, 73.5, 79.5
     - 68.6, 66.8, 71.9
   * - 3a. PMOS cascodes at 0.35 um
     - 71.0, 69.0, 73.1
     - 61.9, 61.2, 64.0
   * - 3b. PMOS cascodes at 0.25 um
     - 66.4, 65.5, 67.3
     - 56.7, 57.2, 57.7

The stiffer sources move neither gain by more than 0.2 dB, because the
folding node is already set by the input device when the fault is in, and
the larger cascodes they need cost 4.5 degrees of phase margin at tt.
Only the cascodes at 0.25 um catch the fault, at every corner, and they
do it by taking 7.9 dB off the designed gain at slow_hot, which leaves
5.5 dB of the row's 13.3 dB margin and falls below the plan's 66 dB aim.
At 0.35 um the faulted gain still reaches 61.2 dB. Catching the fault
thus needs a weaker design, so none of the attempts is taken. With the
short cascodes the deck stops at the corners where the gain at zero
output is below 60 dB, so those figures come from ``benches/ota_gmro.tcl``
on the same runs. The fault stays open in ``signoff/pending`` with the
faulted gain of the OTA as drawn, 66.6 dB at slow_hot, as its best
figure.

Layout
------

``cells/ota.tcl`` builds four blocks, each a primitive in its own guard
ring, and stacks them from the bottom up:

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Row pattern
   * - ``mirror_ota_n``
     - sinks M5/M6 with their cascodes M7/M8, p-tap ring
     - M7 M5 M6 M8 M8 M6 M5 M7
   * - ``mirror_ota_tail``
     - tail M0, p-tap ring
     - M0 M0
   * - ``dpair_ota_in``
     - input pair, two rows, p-tap ring
     - ABBA over BAAB
   * - ``mirror_ota_p``
     - sources M3/M4 with their cascodes M9/M10, n-well ring
     - M9 M3 M4 M10 M10 M4 M3 M9

A cascode shares its diffusion with its source or sink, so each pair of
stacked devices is one row with a gate length for each device, and the
row is common centroid for both pairs. Each row has a dummy finger at
each end, and each row of the input pair one more between each F1 and F2
drain, so that both folding nodes see the same junction (Layout library,
Differential pair). The schematic carries every dummy too, so that LVS
compares them.

Third-metal risers join the blocks: the outputs from the NMOS to the PMOS
block, F1 and F2 from the input pair to the PMOS block, TAIL from the pair
to the tail, and VSS across the three p-tap rings. Each differential pair
of nets stands mirrored about the middle of the cell, so the two halves
see the same wiring. Every port has a pin on its riser in the top cell.

The cell passes DRC, LVS against the xschem netlist, and extraction in
``signoff run signoff/sdm_sky130.toml``, and the layout check judges the
guard ring of each of its four blocks and the end dummies of every row.
Its area is 3,262 um2 (``ota.area_um2`` of the same run on commit
7875742, ``build/signoff/sdm_sky130/report.json``), against 1,568 um2
before the sources and sinks were made longer and wider. Two OTAs take
6,525 um2 of the 10,000 um2 that the plan's area budget gives them.
