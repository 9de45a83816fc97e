# KIT
set kit(magic_tech)   sky130A
set kit(magicrc)      sky130A/libs.tech/magic/sky130A.magicrc
set kit(grid)         0.005
set kit(supply)       1.8

# LAYERS
set layer(nwell)      nwell
set layer(poly)       poly
set layer(polycont)   polycont
set layer(li)         locali
set layer(mcon)       viali
set layer(m1)         metal1
set layer(via1)       via1
set layer(m2)         metal2
set layer(via2)       via2
set layer(m3)         metal3
set layer(via3)       via3
set layer(m4)         metal4
set layer(mim)        mimcap
set layer(mimcont)    mimcapcontact

# nfet and pfet layers, by device type
set layer(n,diff)     ndiffusion
set layer(n,diffcont) ndcontact
set layer(n,gate)     ntransistor
set layer(p,diff)     pdiffusion
set layer(p,diffcont) pdcontact
set layer(p,gate)     ptransistor

# taps: ptap ties the substrate, ntap ties an n-well
set layer(ptap)       psubstratepdiff
set layer(ptapcont)   psubstratepcontact
set layer(ntap)       nsubstratendiff
set layer(ntapcont)   nsubstratencontact

# metal stack from the first metal up, and the via above each
set stack(metals)     {m1 m2 m3 m4}
set stack(vias)       {via1 via2 via3}

# DEVICES
set device(n,model)   sky130_fd_pr__nfet_01v8
set device(p,model)   sky130_fd_pr__pfet_01v8
set device(n,wmin)    0.42
set device(p,wmin)    0.42
set device(n,lmin)    0.15
set device(p,lmin)    0.15
set device(mim,model) sky130_fd_pr__cap_mim_m3_1
# MIM capacitance at tt, from sw_cap_mim_ca and sw_cap_mim_dw of
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice.
# The model grows each side by dw = 0.15 um, which gives the perimeter term
# ca * dw / 2 and leaves ca * dw * dw (0.045 fF) on every device alike.
# The camimc and cpmimc in combined/rescap serve the MIM model of
# libs.ref/sky130_fd_pr, which the combined library does not load.
set device(mim,carea) 2.0e-15   ;# F/um2
set device(mim,cperim) 0.15e-15 ;# F/um
set device(prefix)    X
set device(fingers)   nf

# DIFFUSION AND POLY
set rule(diff,width)          0.15
set rule(diff,space)          0.27
set rule(diff,gate_ext)       0.25
set rule(poly,width)          0.15
set rule(poly,space)          0.21
set rule(poly,endcap)         0.13
set rule(poly,diff_space)     0.075

# CONTACTS
set rule(cont,size)           0.17
set rule(cont,space)          0.17
set rule(cont,diff_enc)       0.04
set rule(cont,diff_enc_dir)   0.06
set rule(cont,gate_space)     0.055
set rule(cont,tap_enc_dir)    0.12
set rule(polycont,poly_enc)   0.05
set rule(polycont,poly_enc_dir) 0.08
set rule(polycont,ndiff_space) 0.19
set rule(polycont,pdiff_space) 0.235

# LOCAL INTERCONNECT AND METALS
# Sizes of via1 to via3 are Magic's drawn sizes, which already hold the metal
# enclosure of the cut; enc_dir is the extra metal needed along one axis.
set rule(li,width)            0.17
set rule(li,space)            0.17
set rule(li,cont_enc_dir)     0.08
set rule(mcon,size)           0.17
set rule(mcon,space)          0.19
set rule(m1,width)            0.14
set rule(m1,space)            0.14
set rule(m1,area)             0.083
set rule(m1,mcon_enc)         0.03
set rule(m1,mcon_enc_dir)     0.06
set rule(via1,size)           0.26
set rule(via1,space)          0.06
set rule(via1,enc_dir)        0.03
set rule(m2,width)            0.14
set rule(m2,space)            0.14
set rule(m2,area)             0.0676
set rule(via2,size)           0.28
set rule(via2,space)          0.12
set rule(via2,enc_dir)        0.045
set rule(via2,m3_enc)         0.025
set rule(m3,width)            0.30
set rule(m3,space)            0.30
set rule(m3,area)             0.24
set rule(via3,size)           0.32
set rule(via3,space)          0.08
set rule(via3,enc_dir)        0.03
set rule(via3,m4_enc)         0.005
set rule(m4,width)            0.30
set rule(m4,space)            0.30
set rule(m4,area)             0.24

# WELLS AND TAPS
set rule(nwell,width)         0.84
set rule(nwell,space)         1.27
set rule(nwell,pdiff_enc)     0.18
set rule(nwell,ntap_enc)      0.18
set rule(nwell,ndiff_space)   0.34
set rule(nwell,ptap_space)    0.13
set rule(tap,width)           0.29
set rule(tap,diff_space)      0.27

# MIM CAPACITOR (cap_mim_m3_1)
# The bottom plate is the third metal; m3_space (capm.11) keeps every other
# third-metal shape away from a plate and sets the unit pitch.
set rule(mim,width)           1.0
set rule(mim,space)           0.84
set rule(mim,m3_enc)          0.14
set rule(mim,cont_enc)        0.08
set rule(mim,cont_size)       0.32
set rule(mim,m4_enc)          0.005
set rule(mim,via2_space)      0.10
set rule(mim,m3_space)        1.34
