* Level-1 stand-ins for the kit devices, named inside as the kit names them.
* Without lambda, body effect or capacitance, every current and saturation
* voltage follows from the square law by hand.
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1
Msky130_fd_pr__nfet_01v8 d g s b standin_n w={w*1e-6} l={l*1e-6}
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 nf=1
Msky130_fd_pr__pfet_01v8 d g s b standin_p w={w*1e-6} l={l*1e-6}
.ends
.model standin_n nmos level=1 vto=0.5 kp=100u
.model standin_p pmos level=1 vto=-0.5 kp=40u
