* Inner dummy of the OTA input pair at slow_hot: conductance between F1 and F2
* One 5 um / 2 um finger with gate and bulk on VSS, F1 at vf and F2 10 mV
* below or above it. The test replaces @PDK_ROOT@ with the kit's folder.
.lib @PDK_ROOT@/sky130A/libs.tech/ngspice/sky130.lib.spice ss
.temp 85
.option gmin=1e-18
.param vf=1.2
VA1 A1 0 {vf}
VB1 B1 0 {vf-0.01}
VA2 A2 0 {vf}
VB2 B2 0 {vf+0.01}
XD1 A1 0 B1 0 sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1
XD2 A2 0 B2 0 sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1
.control
set num_threads=1
foreach v 0.2 0.4 0.6 0.9 1.2 1.4
  alterparam vf=$v
  reset
  op
  let difference = (i(VA2) - i(VA1)) / 0.02
  let model = @m.xd1.msky130_fd_pr__nfet_01v8[gds]
  echo LEAK $v $&difference $&model
end
.endc
.end
