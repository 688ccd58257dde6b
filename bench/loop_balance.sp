Cauvo net conductance of node I over the control range

.include $ROOT/netlist/cauvo_vco.spice
.include $ROOT/netlist/cauvo_gmp.spice

* Running state at the operating point, with the rated loads
vsupply vdd 0 {vdd}
vcontrol vctrl 0 0
vsleep sleep 0 0
vpreset preset 0 0
xvco vctrl out_i out_q sleep preset vdd 0 cauvo_vco
cloadi out_i 0 0.2p
cloadq out_q 0 0.2p

* Test current into node I
itest 0 out_i dc 0 ac 1

.control
set num_threads=1

* Sweep the control voltage, and read the resonance of node I at each step
* The real part of the impedance at its peak is the inverse of the net conductance, and a
* negative value means the oscillation grows. It is printed as a share of the gm that tunes
* the loop, taken as 2 pi f times the node capacitance of 1.45 pF.
let point = 0
foreach control 1.2 0.9 0.8 0.7 0.6 0.5 0.4 0.3 0.0
  alter vcontrol dc=$control
  op
  ac dec 400 1 3meg
  let size = abs(v(out_i))
  let peak = 0
  let index = 0
  while index < length(size)
    if size[index] > size[peak]
      let peak = index
    end
    let index = index + 1
  end
  let f_khz = real(frequency[peak])/1e3
  let net_pct = 100/real(v(out_i)[peak])/(2*3.14159265*real(frequency[peak])*1.45e-12)
  echo "point $&point at vctrl = $control V"
  print f_khz net_pct
  destroy all
  let point = point + 1
end
.endc
.end
