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
     - 2
     - 4
     - 2
   * - M9, M10
     - PMOS cascodes
     - 2
     - 0.5
     - 2
   * - M7, M8
     - NMOS cascodes
     - 1
     - 0.5
     - 2
   * - M5, M6
     - NMOS sinks
     - 1
     - 6
     - 2

The tail carries 0.9 uA and each output branch 0.2 uA, so each folding
source carries 0.65 uA and the OTA draws 1.3 uA from VDD, inside the
1.5 uA target. The current per input device is set by the bandwidth: with
the input pair in weak inversion, gm is at most I/(n Ut), about 25 /V at
85 C, and 2 MHz into 0.6 pF needs gm of 7.5 uS, so each side needs at
least 0.3 uA before the output parasitics are counted. 0.45 uA a side
leaves room for them.

The input pair is 40 um2 a side because its flicker noise falls inside
the 1 kHz band. The NMOS sinks are 6 um long for the same reason: at 2 um
they gave more than half of the OTA's in-band flicker noise power, and at
6 um they give about as much as the input pair or the PMOS sources
(Benches, Noise). The PMOS sources are 4 um long for output resistance;
longer, they would need more than vmargin across them at 0.65 uA. The
cascodes are short (0.5 um) to keep the capacitance at the folding nodes
and outputs low. The cascode gates are set so that each source and sink
keeps vmargin (0.2 V) across it.

The ``ota`` bench on the extracted cell (Benches, OTA bench, from
``.ci/run`` on commit bbf1fcc) gives a DC gain of 71.4 dB at slow_hot to
81.0 dB at fast_cold, above the plan's
66 dB to 72 dB aim at tt and fast_cold. The PMOS branch sets the output
resistance (718 MOhm against 4,454 MOhm for the NMOS branch at tt). The
gain stays at least 60 dB over a differential output of +-1.02 V at
slow_hot, against the 1.6 FS plus 10 % (+-0.88 V with FS = 0.5 V) that the
first integrator needs. The unity-gain bandwidth into 0.6 pF is 2.09 MHz
at slow_hot with 73.8 degrees of phase margin, and the OTA draws 1.26 uA
to 1.28 uA.

The gain fault
--------------

The ``short_input_pair`` fault cuts the input pair to the kit's minimum
length in the sizing table. The plan expected the gain to fall by 10 dB to
15 dB, because the short input devices would set the folding-node
resistance. On this design it falls by 7.5 dB at tt, to 68.4, 65.7 and
73.0 dB at tt, slow_hot and fast_cold (the fault stage of ``signoff run
signoff/sdm_sky130.toml`` in ``.ci/run`` on commit bbf1fcc,
``build/signoff/sdm_sky130/faults/short_input_pair/run/spec/ota/<corner>/run.log``), because the PMOS folding sources
load the folding node about as much as the input devices do at their
designed length. The gain row still holds, so the fault is not caught; it
stays open in ``signoff/pending`` with these figures, and the design is not
made weaker to catch it.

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
Its area is 1,568 um2 (``ota.area_um2`` of the same run on commit
bbf1fcc, ``build/signoff/sdm_sky130/report.json``).
