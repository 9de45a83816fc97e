# PRIMITIVE PARAMETER SETS
set prims {
    dpair_n_abba {diffpair {type n w 2 l 0.5 fingers 2 rows 1}}
    dpair_p_2row {diffpair {type p w 2 l 1 fingers 4 rows 2}}
    dpair_n_long {diffpair {type n w 2 l 4 fingers 8 rows 2}}
    dpair_n_collector {ringed {inner {diffpair {type n w 2 l 0.5 fingers 2 rows 1}}
                               kinds {ntap} nets {VDD}}}
    guard_ptap   {guarded_device {ring ptap w 1 l 0.5}}
    guard_ntap   {guarded_device {ring ntap w 1 l 0.5}}
    guard_double {guarded_device {ring double w 1 l 0.5}}
    mirror_n11   {mirror {type n w 2 l 1 outputs {O {net OUT ratio 1}} rows {{R O O R}}}}
    mirror_n14   {mirror {type n w 2 l 1 outputs {O {net OUT ratio 4}}
                          rows {{O O O O R R O O O O}}}}
    mirror_p124  {mirror {type p w 2 l 1
                          outputs {A {net OUT1 ratio 1} B {net OUT2 ratio 2} C {net OUT4 ratio 4}}
                          rows {{R C C B B C C A} {A C C B B C C R}}}}
    tgate_min    {tgate {wn 0.42 wp 0.42}}
    tgate_x4     {tgate {wn 0.84 wp 0.84 fingers 2}}
    tgate_dummy  {tgate {wn 0.84 wp 0.84 fingers 2 half_dummies 1}}
    caparray_12   {caparray {unit 8 map {BBAB BAAB BABB}}}
    caparray_112  {caparray {unit 8 map {CBAC CABC}}}
    caparray_1248 {caparray {unit 8 map {DDCCD DBABD DCCDD}}}
}

# MODULATOR
set modulator {
    fs 0.5 ;# full scale VREFP - VREFN in V
}

# INTEGRATOR OTA
# Folded cascode: NMOS input pair M1/M2 on tail M0, PMOS sources M3/M4 and
# cascodes M9/M10, NMOS cascodes M7/M8 on sinks M5/M6, whose gates are the
# common-mode control CMC. w and l are one finger's, fingers counts each
# device. A source or sink shares its row with its cascode, so the two
# have the same w. isource is the current of each folding source, and the
# cascode gates leave vmargin_n across each sink and vmargin_p across each
# source.
set ota {
    input   {type n w 5 l 2 fingers 4}
    tail    {type n w 2 l 2 fingers 2}
    psource {type p w 8 l 8 fingers 2}
    pcasc   {type p w 8 l 0.5 fingers 2}
    ncasc   {type n w 4 l 0.5 fingers 2}
    nsink   {type n w 4 l 12 fingers 2}
    dummies 1
    itail   0.8e-6
    isource 1.0e-6
    vmargin_n 0.2
    vmargin_p 0.25
    cload   0.6e-12
}

# INTEGRATOR 1
# Capacitors in F. csum on each summing node and cout on each output stand
# for the wiring, the CMFB capacitors and the next stage. They give a
# feedback factor of 0.63 and an effective load of 0.58 pF in p2:
# csum = ci/0.63 - ci - cs and cout = 0.58 pF - (1 - 0.63) ci. Each switch
# is a transmission gate of switch_n and switch_p.
set integrator1 {
    cs       0.5e-12
    ci       1e-12
    csum     0.087e-12
    cout     0.21e-12
    switch_n {type n w 0.84 l 0.15 fingers 1}
    switch_p {type p w 0.84 l 0.15 fingers 1}
}

# CLOCK LOAD
# Gates that each output of the clock generator drives, for the clock
# testbench. The switches are integrator1's switch_n and switch_p, and the
# entries named after an output count the devices on it. wire is the
# wiring capacitance of each output to VSS in F.
set clock_load {
    latch_tail     {type n w 1 l 0.15 fingers 1}
    precharge      {type p w 0.42 l 0.15 fingers 1}
    feedback       {type n w 0.42 l 0.15 fingers 1}
    logic_n        {type n w 0.42 l 0.15 fingers 1}
    logic_p        {type p w 0.42 l 0.15 fingers 1}
    p1_switch_n    14
    p1b_switch_p   14
    p1b_latch_tail 1
    p1b_precharge  4
    p2_switch_n    14
    p2_feedback    2
    p2b_switch_p   14
    p1d_switch_n   4
    p1db_switch_p  4
    p2d_logic      4
    p2db_logic     4
    wire           40e-15
}

# QUANTIZER
# Preamp with positive feedback and its offset stored on the input
# capacitors in p2, a dynamic latch that decides when p1 falls, buffers,
# and a NAND static latch. w and l are one finger's, fingers counts each
# device. The diode and cross-coupled loads share w, so the feedback factor
# is l(diode) / l(cross) = 3.36 / 3.955 = 0.850. The tail is two fingers
# and the loads are short so that the tail stays 50 mV above its vdsat in
# p2 at slow_hot, where the loads set its drain through the input pair.
set quantizer {
    input      {type n w 2 l 2 fingers 2}
    tail       {type n w 2 l 4 fingers 2}
    diode      {type p w 0.84 l 3.36 fingers 2}
    cross      {type p w 0.84 l 3.955 fingers 2}
    feedback   {type n w 0.42 l 0.15 fingers 1}
    switch_n   {type n w 0.84 l 0.15 fingers 1}
    switch_p   {type p w 0.84 l 0.15 fingers 1}
    latch_in   {type n w 2 l 1 fingers 2}
    latch_n    {type n w 1 l 0.5 fingers 1}
    latch_tail {type n w 1 l 0.15 fingers 1}
    latch_p    {type p w 1 l 0.5 fingers 1}
    precharge  {type p w 0.42 l 0.15 fingers 1}
    buffer_n   {type n w 0.42 l 0.15 fingers 1}
    buffer_p   {type p w 0.42 l 0.15 fingers 1}
    nand_n     {type n w 0.42 l 0.15 fingers 1}
    nand_p     {type p w 0.42 l 0.15 fingers 1}
    cap_unit   8
    dummies    1
    ipre       0.5e-6
}

# Approach A of the offset study: the same preamp without offset storage,
# sized for the split budget, with a reset switch across its outputs in p2.
set quantizer_split {
    input      {type n w 20 l 14 fingers 1}
    tail       {type n w 2 l 4 fingers 1}
    diode      {type p w 4 l 20 fingers 1}
    cross      {type p w 3.4 l 20 fingers 1}
    reset_n    {type n w 0.42 l 0.15 fingers 1}
    reset_p    {type p w 0.42 l 0.15 fingers 1}
    latch_in   {type n w 4 l 1 fingers 1}
    latch_n    {type n w 1 l 0.5 fingers 1}
    latch_tail {type n w 1 l 0.15 fingers 1}
    latch_p    {type p w 1 l 0.5 fingers 1}
    precharge  {type p w 0.42 l 0.15 fingers 1}
    nand_n     {type n w 0.42 l 0.15 fingers 1}
    nand_p     {type p w 0.42 l 0.15 fingers 1}
    dummies    1
    ipre       0.5e-6
}

# CLOCK GENERATOR
# Cross-coupled NOR pair on DVDD with four delay inverters a side. The
# delay stages are slow only on their rising edge, through a long PMOS
# loaded by the next stage's gate, because a wide long PMOS spreads less
# over the corners than a narrow one or an NMOS. The shaper after a slow
# node has a weak PMOS, which holds down the crowbar current of its slow
# rising input. The lengths are set on the extracted cell, whose wiring
# makes every gap about 1.8 times that of the schematic.
set clockgen {
    clock_n  {type n w 0.42 l 0.15 fingers 1}
    clock_p  {type p w 0.42 l 0.15 fingers 1}
    nor_n    {type n w 0.42 l 0.15 fingers 1}
    nor_p    {type p w 1 l 2.8 fingers 1}
    delay_n  {type n w 1 l 0.15 fingers 1}
    delay_p  {type p w 1 l 4 fingers 1}
    shaper_n {type n w 0.42 l 0.15 fingers 1}
    shaper_p {type p w 0.42 l 1 fingers 1}
    buffer_n {type n w 0.42 l 0.15 fingers 1}
    buffer_p {type p w 0.42 l 0.15 fingers 1}
    drive_n  {type n w 0.42 l 0.15 fingers 1}
    drive_p  {type p w 0.84 l 0.15 fingers 1}
}

# BIAS
# IBIAS flows through the pass device into the diode ref, which sets VBN.
# Every other branch is a series stack of one role's devices, so that a
# stack of n carries 1/n of one finger's current at the same gate voltage:
# stacks gives the devices in each stack. ref, nsource and vbp_diode are
# fingers of the OTA's tail and source, cmref_diode of its sink and
# vbnq_diode of the quantizer's preamp tail. vcn_diode and vcp_unit are
# dense diodes whose gate voltage leaves about vmargin_n and vmargin_p
# across the OTA's sinks and sources; vcp_unit also feeds the NMOS diodes.
set bias {
    pass        {type n w 2 l 2 fingers 1}
    ref         {type n w 2 l 2 fingers 5}
    nsource     {type n w 2 l 2 fingers 1}
    vcn_diode   {type n w 0.42 l 8 fingers 1}
    cmref_diode {type n w 4 l 12 fingers 1}
    vbnq_diode  {type n w 2 l 4 fingers 1}
    vbp_diode   {type p w 8 l 8 fingers 1}
    vcp_unit    {type p w 0.42 l 4.5 fingers 1}
    stacks      {ref 4 vbp_sink 4 vcp_sink 8 vcn_diode 5 cmref_diode 4 vbnq_diode 5
                 vbp_diode 5 vcp_diode 4 vbnq_feed 4 cmref_feed 3 vcn_feed 4}
    dummies     1
    ibias       0.5e-6
}
