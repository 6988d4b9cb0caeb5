* dc: the 9 x 9 DC grid of diasquare; dc_post.py fits k*x*y + c (the product's fit)
*-- include
.include spice/core.spice
.include spice/diasquare.spice
*-- parameters: inputs at common mode, code 0
.param xv=0 yv=0 xac=0 yac=0 t5=0 t4=0 t3=0 t2=0 t1=0 t0=0
*-- force and DUT
.include benches/force.spice
*-- save only what is measured
.save v(outp) v(outn)
*-- control
.control
dc vx -0.15 0.15 0.0375 vy -0.15 0.15 0.0375
let vo = v(outp) - v(outn)
let k = 0
while k < 81
  let ix = k % 9
  let iy = floor(k / 9)
  let val = vo[k]
  set sx = "$&ix"
  set sy = "$&iy"
  echo "vout_{$sx}_{$sy} = $&val" >> grid.log
  let k = k + 1
end
echo "dc_points = $&k"
.endc
.end
