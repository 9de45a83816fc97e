Clock generator
===============

The clock generator makes the two non-overlapping phases P1 and P2 and
their delayed copies P1D and P2D from the master clock CLK, as in the
reference thesis (Section 5.2.2, Figures 5.4 and 5.5). Two NOR gates are
cross-coupled through delay lines of long-channel inverters, and buffers
drive each phase and its complement into the switches. The cell runs on
DVDD and draws no bias current.

.. list-table:: Ports, in netlist order
   :header-rows: 1

   * - Port
     - Description
   * - CLK
     - master clock, 256 kHz, near 50 % duty, from off chip
   * - P1, P1B
     - phase 1, high while CLK is high less the gaps, and its complement
   * - P1D, P1DB
     - phase 1 delayed, falls after P1 and before P2 rises, and its complement
   * - P2, P2B
     - phase 2, high while CLK is low less the gaps, and its complement
   * - P2D, P2DB
     - phase 2 delayed, falls after P2 and before P1 rises, and its complement
   * - DVDD
     - supply
   * - VSS
     - ground

Operation
---------

Each phase has a NOR gate and a delay line of four inverters (DL1A to
DL1D for P1). The NOR of P1 takes CLKB from the clock inverter and the
feedback F2 of phase 2. The NOR of P2 takes CLK and F1. The second stage
of each line (DL1B) gives the phase, and the fourth (DL1D) the delayed
phase and the feedback to the other NOR.

When CLK rises, the NOR of P2 falls at once through its NMOS, and P2
falls after two stages of its line. Two more stages take P2D and F2
down, and only then can the NOR of P1 rise, through its two PMOS in
series, and P1 rises two stages later. CLK falling runs the same way from
P1 to P2. The three intervals are therefore set by these edges:

- The lag from a phase to its delayed phase is the rise of the third
  stage of its line (DL2C for P2D).
- The gap from a delayed phase to the other phase is the rise of the
  other NOR and of the second stage of that NOR's line (DL1B for P1).
- The non-overlap gap is the sum of the two.

Every delay stage has a long, wide PMOS and a short NMOS, so only the
rising edges are slow, and each stage is loaded by the gate of the next
long PMOS. We put the delay in the PMOS because a chain of such stages
spreads less over the corners. In a scratch deck of six equal stages on
the SKY130 models, the stage delay of a 0.42/4 um inverter went from
4.8 ns at fast_cold to 11.8 ns at slow_hot (2.5 times), and the rising
delay of a stage with a 1/4 um PMOS and a 0.42/0.15 um NMOS from 4.6 ns
to 8.1 ns (1.8 times). A 0.42 um wide PMOS spreads 2.2 to 2.3 times. The
gap window of 20 ns to 60 ns allows a spread of 3.

Each line drives its phases through buffers. The shaper after DL1B and
after DL1D has a weak PMOS (0.42/1 um), because its input rises slowly
and a strong PMOS would conduct through most of that edge. The buffer
after the shaper makes the second polarity, and each output has its own
driver, so P1 and P1B differ by one buffer delay. F1 is taken from the
buffer of the delayed path, so the other NOR starts to rise when P1D
starts to fall.

Sizes
-----

The ``clockgen`` dictionary of the sizing table holds one entry per role.
Every device is one finger.

.. list-table::
   :header-rows: 1

   * - Role
     - NMOS w/l (um)
     - PMOS w/l (um)
     - Devices
   * - clock
     - 0.42/0.15
     - 0.42/0.15
     - CKN, CKP (CLK to CLKB)
   * - nor
     - 0.42/0.15
     - 1/2.8
     - R1NA, R1NB, R1PA, R1PB and those of phase 2
   * - delay
     - 1/0.15
     - 1/4
     - DL1A to DL1D and DL2A to DL2D
   * - shaper
     - 0.42/0.15
     - 0.42/1
     - SH1, SH1D, SH2, SH2D
   * - buffer
     - 0.42/0.15
     - 0.42/0.15
     - BF1, BF1D, BF2, BF2D
   * - drive
     - 0.42/0.15
     - 0.84/0.15
     - DR1, DR1B, DR1D, DR1DB and those of phase 2

The lengths of the NOR and delay PMOS are set on the extracted cell. Its
wiring adds 15 fF to 42 fF to every inner node, nearly half of the node
capacitance, so every gap of the extracted cell is about 1.8 times that
of the schematic, whose netlist has neither wiring nor junction areas.

Layout
------

Each phase has two block pairs, each an NMOS and a PMOS ``ara::matched``
block in its own guard ring: the line (the NOR, the delay line and, for
phase 1, the clock inverter) and the buffers. Every row is one diffusion
of at most two inverters sharing their rail, so no dummy stands between
unlike nets and the layout holds the schematic's devices only. The blocks
are stacked from the bottom as the buffers of P1, the line of P1, the line
of P2 and the buffers of P2, with each NMOS block beside its PMOS block.
Third-metal risers join the blocks, and the ports are pins on the risers.

The cell is 2,652 um2 (``clockgen.area_um2``), against the plan's 3,000 um2.

Timing and current
------------------

We measured the cell with a scratch ngspice deck, not kept in the
repository, which follows the definitions of the ``clock`` bench:

- The loads are those of the interface table, with the switch devices'
  sources and drains at DVDD/2 and 40 fF on each output.
- CLK is a 256 kHz pulse with 2 ns edges. The second period is measured,
  with Gear integration and steps of at most 2 ns.
- A gap runs from the later of (A through 10 % falling, AB through 90 %
  rising) to the earlier of (B through 10 % rising, BB through 90 %
  falling).
- The lag runs from the end of the phase, so taken, to the start of the
  delayed phase's fall (P1D through 90 % or P1DB through 10 %, whichever
  comes first).
- Edges are 10 % to 90 % of DVDD, both edges of all eight outputs.
- The current is the mean DVDD current over the second and third periods.

The extracted figures are from ``build/extracted/clockgen.spice`` of
``signoff extract signoff/sdm_sky130.toml clockgen`` on commit d0bc64c.

.. list-table:: Extracted cell
   :header-rows: 1

   * - Corner
     - Gap P1 to P2 / P2 to P1 (ns)
     - Gap P1D to P2 / P2D to P1 (ns)
     - Lag P1D / P2D (ns)
     - Slowest edge (ns)
     - Mean DVDD current (uA)
   * - tt
     - 36.4 / 36.9
     - 25.6 / 27.3
     - 8.5 / 7.4
     - 1.94 (P1 rising)
     - 0.574
   * - slow_hot
     - 53.5 / 54.5
     - 38.0 / 40.7
     - 12.0 / 10.1
     - 2.90 (P2D falling)
     - 0.511
   * - fast_cold
     - 24.1 / 24.6
     - 16.9 / 18.0
     - 5.5 / 4.9
     - 1.43 (P1 rising)
     - 0.641

The non-overlap gaps sit 4.1 ns above 20 ns at fast_cold and 5.5 ns below
60 ns at slow_hot, which is the middle of the window for a spread of 2.3
between the two corners. The delayed phases end at least 16.9 ns before
the other phase starts, against the 10 ns needed. With 5 ns CLK edges in
place of 2 ns, no gap moved by more than 0.5 ns at slow_hot and fast_cold.

.. list-table:: Schematic netlist (same deck, sizes of commit d0bc64c)
   :header-rows: 1

   * - Corner
     - Gap P1 to P2 / P2 to P1 (ns)
     - Gap P1D to P2 / P2D to P1 (ns)
     - Lag P1D / P2D (ns)
     - Slowest edge (ns)
     - Mean DVDD current (uA)
   * - tt
     - 20.2 / 20.2
     - 14.3 / 14.2
     - 5.1 / 5.2
     - 0.94
     - 0.303
   * - slow_hot
     - 28.6 / 28.3
     - 20.3 / 20.1
     - 7.2 / 6.9
     - 1.33
     - 0.267
   * - fast_cold
     - 13.7 / 13.7
     - 9.6 / 9.6
     - 3.4 / 3.4
     - 0.73
     - 0.338

The schematic misses the 20 ns gap at fast_cold and the 10 ns delayed
gap there too, because its nodes lack the wiring. Benches that take their
clocks from this cell should use the extracted netlist.

We checked the gap measurement once with ``trig``/``targ`` pairs on the
extracted cell at tt: the four pairs of the P1 to P2 gap gave 36.44 ns to
37.52 ns, whose least is the 36.44 ns above, and the crossing times of
the delayed gap's pairs give its 25.62 ns. As a hand check of the current, the loads hold about
430 fF, the gates inside the cell about 400 fF, the extracted wiring
315 fF and the junctions about 30 fF. At 1.8 V and 256 kHz these draw
0.54 uA, against 0.574 uA simulated at tt. The rest is crowbar current.

Current budget
--------------

The budget line "clock generator and latches" is 0.8 uA. The quantizer's
latches draw 13.2 nA from DVDD at tt, the mean of ``i(vdvdd)`` over the
23 whole periods from the first to the twenty-fourth in a copy of the
``quant`` bench deck that ``signoff sim signoff/sdm_sky130.toml quant
--schematic --corner tt --samples 0`` left on commit 9424b5b (the integral
of the current over the same periods gives the same figure). The clock
generator's share is therefore 0.787 uA, and the extracted cell draws at
most 0.641 uA (fast_cold).

Sign-off
--------

``signoff run signoff/sdm_sky130.toml --only drc,lvs,pex -j 2`` on commit
d0bc64c passed DRC, LVS against the xschem netlist and extraction for
``clockgen`` (the ``sdm`` items are open), and ``make check-layout``
judged the guard ring of each of its eight blocks and passed.
