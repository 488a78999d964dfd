* res_xhigh_po subcircuit whose effective length is given without the drawn length
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param  leff = {30}
+ weff = {w-0.056}
rend1 r0 t1 reshead r = 100
rend2 t2 r1 reshead r = 100
rbody t1 t2 resbody r = {2000*leff/weff}
.model resbody r tc1 = -2.47e-3 tc2 = 2.7e-6 tnom = 25
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
