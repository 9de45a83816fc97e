** ota_tb with the stand-in bias, hand-written
VDD VDD GND {vdd}
VBIAS VDDB GND {vdd}
VCM VCM GND {vdd/2}
ITAIL VDDB VBN {itail}
XMBN VBN VBN GND GND sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
XMBP VBP VBP VDDB VDDB sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2
IBP VBP GND {isource}
XMCN VCN VCN SN GND sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2
VSN SN GND {vmargin_n}
VSP VDDB SP {vmargin_p}
XMCP VCP VCP SP VDDB sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2
ICP VCP GND {ibranch}
xdut INP INN OUTP OUTN CMC VBN VBP VCN VCP VDD GND ota
BCMC CMC GND V = 0.5*v(vdd)*(1+tanh(1000*(0.5*(v(outp)+v(outn))-v(vcm))))
.param itail=0.8e-6 isource=1.0e-6 ibranch={isource-itail/2} vmargin_n=0.2 vmargin_p=0.25
.control
op
print v(vbn) v(vcn)
.endc
.subckt ota INP INN OUTP OUTN CMC VBN VBP VCN VCP VDD VSS
XM0 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
XM3 F1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2
.ends
.end
