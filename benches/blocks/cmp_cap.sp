* cmp_cap: input capacitance of the self-calibration comparator a side, deciding, in auto-zero and off
*-- force: each input from a 1 V AC source in turn, at 100 MHz, the other at AC ground
vdd VDD 0 {vdd}
vss VSS 0 0
vsp inp 0 dc {vdd-0.2} ac 1
vsn inn 0 dc {vdd-0.2} ac 0
ven en 0 {vdd}
vaz az 0 0
vst strobe 0 0
.csparam vdd_v={vdd}

*-- DUT
xc VDD VSS inp inn en az strobe dec cmp
* the storage and integrator nodes hold charge while deciding: 1 GOhm gives the operating point its DC paths
rhp xc.qp xc.vref 1e9
rhn xc.qn xc.vref 1e9
rgp xc.gcp xc.op 1e9
rgn xc.gcn xc.on 1e9

*-- control
.control
foreach state 1 2 3
  if $state = 2
    alter vaz dc = $&vdd_v
  end
  if $state = 3
    alter vaz dc = 0
    alter ven dc = 0
  end
  op
  ac lin 1 100e6 100e6
  let cp = -imag(i(vsp))/(2*pi*100e6)*1e15
  echo "cin_inp_$state = $&cp"
  set cp$state = "$&cp"
  alter vsp ac = 0
  alter vsn ac = 1
  ac lin 1 100e6 100e6
  let cn = -imag(i(vsn))/(2*pi*100e6)*1e15
  echo "cin_inn_$state = $&cn"
  set cn$state = "$&cn"
  alter vsp ac = 1
  alter vsn ac = 0
end
let cin_ff = $cp1
foreach c $cp2 $cp3 $cn1 $cn2 $cn3
  if $c > cin_ff
    let cin_ff = $c
  end
end
echo "cin_ff = $&cin_ff"
.endc
.end
