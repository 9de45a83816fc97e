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
     - 2
     - 2

The tail carries 0.9 uA and each output branch 0.2 uA, so each folding
source carries 0.65 uA and the OTA draws 1.3 uA from VDD, inside the
1.5 uA target. The current per input device is set by the bandwidth: with
the input pair in weak inversion, gm is at most I/(n Ut), about 25 /V at
85 C, and 2 MHz into 0.6 pF needs gm of 7.5 uS, so each side needs at
least 0.3 uA before the output parasitics are counted. 0.45 uA a side
leaves room for them.

The input pair is 40 um2 a side because its flicker noise falls inside
the 1 kHz band. The sources and sinks are long (4 um and 2 um) for output
resistance, and the cascodes short (0.5 um) to keep the capacitance at the
folding nodes and outputs low; this puts the DC gain in the upper part of
the plan's 66 dB to 72 dB aim rather than far above it. The cascode gates
are set so that each source and sink keeps vmargin (0.2 V) across it,
which leaves the outputs free from about 0.35 V above VSS to 0.35 V below
VDD.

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
each end, which the schematic carries too, so that LVS compares them.

Third-metal risers join the blocks: the outputs from the NMOS to the PMOS
block, F1 and F2 from the input pair to the PMOS block, TAIL from the pair
to the tail, and VSS across the three p-tap rings. Each differential pair
of nets stands mirrored about the middle of the cell, so the two halves
see the same wiring. Every port has a pin on its riser in the top cell.

The cell passes DRC, LVS against the xschem netlist, and extraction in
``signoff run signoff/sdm_sky130.toml``, and the layout check finds the
guard ring and end dummies of each of its four blocks. Its area is
1,175 um2.
