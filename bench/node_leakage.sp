Cauvo conductance of node I that does not scale with K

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

* Read the net conductance of node I at its resonance, at the low clamp and two low settings,
* first with the default gmin and then with gmin 1000 times lower. The net conductance is
* a K-scaled share of 2 pi f C plus a floor g0; two points solve for both, and the change of g0
* with gmin is the share that the simulator adds.
let floor_ps = vector(2)
let share_pct = vector(2)
let pass = 0
foreach minimum 1e-12 1e-15
  option gmin=$minimum
  let nets = vector(3)
  let gms = vector(3)
  let point = 0
  foreach control 0.0 0.45 0.5
    alter vcontrol dc=$control
    op
    ac dec 400 10 300k
    let size = abs(v(out_i))
    let peak = 0
    let index = 0
    while index < length(size)
      if size[index] > size[peak]
        let peak = index
      end
      let index = index + 1
    end
    let f_hz = real(frequency[peak])
    let gm_s = 2*3.14159265*f_hz*1.45e-12
    let net_s = 1/real(v(out_i)[peak])
    let net_ps = 1e12*net_s
    let net_pct = 100*net_s/gm_s
    echo "gmin $minimum, vctrl = $control V"
    print f_hz net_ps net_pct
    set run = $curplot
    setplot const
    let nets[point] = {$run}.net_s
    let gms[point] = {$run}.gm_s
    destroy $run
    let point = point + 1
  end
  let slope = (nets[1] - nets[0])/(gms[1] - gms[0])
  let floor_ps[pass] = 1e12*(nets[0] - slope*gms[0])
  let share_pct[pass] = 100*slope
  let pass = pass + 1
end

* Report the floor with both gmin values, and the share of it that gmin adds
let floor_default_ps = floor_ps[0]
let floor_low_gmin_ps = floor_ps[1]
let floor_gmin_share_ps = floor_ps[0] - floor_ps[1]
let scaled_net_pct = share_pct[1]
print floor_default_ps floor_low_gmin_ps floor_gmin_share_ps scaled_net_pct
.endc
.end
