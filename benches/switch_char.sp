switch characterisation: Ron against VDS and gate charge per micron

* junction areas for nf=10 fingers of 1 um: 0.29 um diffusion each side
vgn gn 0 {vdd}
vdn dn 0 0.1
xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=10 ad=1.6 as=1.6 pd=13.2 ps=13.2

vgp gp 0 0
vsp sp 0 {vdd}
vdp dp 0 {vdd-0.1}
xp dp gp sp sp sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=10 ad=1.6 as=1.6 pd=13.2 ps=13.2

* gate charge: gate step with the drain switching a 100 ohm load
vsup sup 0 {vdd}
vstep st 0 pulse(0 {vdd} 50p 20p 20p 2n 4n)
vqn st gq 0
xq dq gq 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=10 ad=1.6 as=1.6 pd=13.2 ps=13.2
rq sup dq 1k
vstepp stp 0 pulse({vdd} 0 50p 20p 20p 2n 4n)
vqp stp gqp 0
xqp dqp gqp sup sup sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=10 ad=1.6 as=1.6 pd=13.2 ps=13.2
rqp dqp 0 1k

.control
set num_threads=1
op
let vs = v(gn)
set vsup = $&vs
foreach mv 50 100 200 300 400
  let vdv = $mv/1000
  set vd = $&vdv
  alter vdn dc = $vd
  op
  let r = $vd/(-i(vdn))*10
  echo "ron_n_$mv = $&r"
end
foreach mv 50 100 200 300 400
  let vdv = $mv/1000
  set vd = $&vdv
  let vx = $vsup - $vd
  alter vdp dc = $&vx
  op
  let r = $vd/(i(vdp))*10
  echo "ron_p_$mv = $&r"
end
tran 1p 1.5n
meas tran qn integ i(vqn) from=0 to=1.5n
meas tran qp integ i(vqp) from=0 to=1.5n
let cgn = qn/$vsup/10*1e15
let cgp = -qp/$vsup/10*1e15
echo "cg_n_ff_um = $&cgn"
echo "cg_p_ff_um = $&cgp"
.endc
.end
