* Flicker noise of one sky130_fd_pr__nfet_01v8, W = 6 um and L = 3 um
* HOUT turns the drain current into volts at 1 V/A, so the output noise is
* the drain current noise in A/sqrt(Hz). The kit's library line follows the
* title in the run deck.
.temp 27
VG G 0 0.8 ac 1
VD D 0 0.02
VSENSE D DI 0
XM1 DI G 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 nf=1
HOUT OUT 0 VSENSE 1

.control
set num_threads=1
op
print @m.xm1.msky130_fd_pr__nfet_01v8[id] @m.xm1.msky130_fd_pr__nfet_01v8[vth]
print @m.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xm1.msky130_fd_pr__nfet_01v8[vgs]
print @m.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xm1.msky130_fd_pr__nfet_01v8[gm]
print @m.xm1.msky130_fd_pr__nfet_01v8[gmbs] @m.xm1.msky130_fd_pr__nfet_01v8[gds]
noise v(out) vg lin 1 10 10 1
setplot noise1
print onoise.m.xm1.msky130_fd_pr__nfet_01v8.1overf
.endc
.end
