# aralayout

aralayout is a Tcl library of Magic layout primitives and, built from them, a
microwatt second-order switched-capacitor sigma-delta modulator (Candy's
(1/2, 1/2) scaling, one-bit quantizer, non-overlapping clocks) for SKY130 at
1.8 V and SG13G2 at 1.2 V. The primitives are a common-centroid differential
pair with dummies, a ratioed current mirror, a common-centroid MIM
unit-capacitor array, a transmission gate and a guard ring. Each is painted
from a kit table (`kits/<kit>/rules.tcl`), so the library never branches on
the kit, and each writes its own SPICE subcircuit beside its layout.

The design is described in `doc/`. At present the five primitives are drawn
for SKY130, three parameter sets each and a pair inside a collector ring,
and so are the integrator OTA, the quantizer, the clock generator and the
bias cell; the blocks still to come are listed in `signoff/pending`.

## Commands

    make          # every layout, netlist and bench deck for SKY130, into build/sky130/
    make test     # the unit tests and the layout check, then signoff run as CI does
    make study-gain-fault   # the OTA gain-fault study, outside CI (Integrator OTA, The gain fault)

`make KIT=<kit>` builds another kit that has a table. `PDK_ROOT` must name
the folder that holds the process kits.

## Sign-off

The project needs the `signoff` command. It judges DRC, LVS, extraction and
the specification rows of each configuration in `signoff/`. Only a run whose
last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failure is an open item in `signoff/pending`.

## Tools and packages

CI installs these Debian packages where they are missing: `make`, `time`,
`tcl8.6` (tclsh and tcltest) and `tcllib` (json, for
`benches/quant_misses.tcl`). It expects on the machine, with the kits
under `PDK_ROOT`: Magic, Netgen, KLayout, xschem, ngspice and `signoff`.
xschem netlists the benches and ngspice runs their unit tests. Python with
numpy and scipy will be used by the benches of later blocks.
No package named in the specification is replaced by another.
