Cauvo output noise of one integrator, closed as a follower

.include $ROOT/netlist/cauvo_gmp.spice

* Feed the supply after the header drop
vdda vdda 0 {vdd - 0.02}

* Bias and tune
xbias vbp vbpl vrefm vcm vpre vg1o vdda 0 cauvo_bias
vcontrol vctrl 0 {vdd}
xtune vctrl vg1o vg2 vg2c vbp vdda 0 cauvo_tune

* Drive the input from a buffered copy of vcm
* The copy carries the output current of the held gmo2, which would pull the reference string.
* The noise of vcm still reaches the output through the follower, as it reaches out_i in the VCO.
ecm cm 0 vcm 0 1
vin inp cm dc 0 ac 1

* Close gmo1 as a follower on node I
* An open integrator has no operating point. With inn on its own output it is a gm-C low-pass whose
* pole sits near the oscillation frequency of the setting.
xgmo1 inp out out vg1o vg2 vg2c vrefm vbp vdda 0 cauvo_ota

* Load node I as in cauvo_vco
xrz out ci 0 sky130_fd_pr__res_high_po_0p35 l=17
xci1 ci 0 sky130_fd_pr__cap_mim_m3_1 w=13.6 l=13.6
xci2 ci 0 sky130_fd_pr__cap_mim_m3_1 w=13.6 l=13.6
xci3 ci 0 sky130_fd_pr__cap_mim_m3_1 w=13.6 l=13.6
cload out 0 0.2p
cwire out 0 40f

* Add gmo2 with its output held, and the I half of gmp with its loss
* Their vcm inputs go to vcm itself, so that the reference carries its gate and wire loads.
xgmo2 vcm out q vg1o vg2 vg2c vrefm vbp vdda 0 cauvo_ota
vq q cm 0
xgmp out vcm out vg1o vg2 vg2c vrefm vbp vbpl vdda 0 cauvo_gmp
cwcm vcm 0 30f

* Read the temperature in kelvin
bkelvin kelvin 0 v=temper + 273.15

.control
set num_threads=1

* Find kT/C of the node, 1.45 pF in all
op
let ktc_uvrms = 1e6*sqrt(1.380649e-23*v(kelvin)/1.45e-12)
set ktc_uvrms = "$&ktc_uvrms"
echo "ktc_uvrms = $ktc_uvrms"

foreach point 1 2 3

  * Choose the setting
  * The top keeps the source at vdd. The middle is searched for a 30 kHz pole with secant steps on
  * the log of the pole frequency, from two guesses near it at tt, because the frequency at a given
  * vctrl moves with the corner. The last of its six runs is the one measured.
  set steps = 1
  if $point = 1
    set name = top
  end
  if $point = 2
    set name = middle
    set steps = 6
    set trial = 0.60
  end
  if $point = 3
    set name = low
    alter vcontrol dc = 0
  end

  set count = 1
  repeat 6
    if $count <= $steps
      if $point = 2
        alter vcontrol dc = $trial
      end

      * Find the pole, 3 dB under the gain at 1 Hz
      * The crossing is interpolated on a log scale between the two points around it.
      ac dec 200 1 100meg
      let gain = mag(v(out))
      let index = 0
      while gain[index] > gain[0]/sqrt(2)
        let index = index + 1
      end
      let before = index - 1
      let share = ln(gain[before]*sqrt(2)/gain[0])/ln(gain[before]/gain[index])
      let pole = real(frequency[before])*(real(frequency[index])/real(frequency[before]))^share
      let logpole = ln(pole)
      set pole = "$&pole"

      * Step the search
      if $point = 2
        if $count = 1
          set older = $trial
          set logolder = "$&logpole"
          set trial = 0.56
        else
          if $count < $steps
            let next = $trial + (ln(30e3) - logpole)*($trial - $older)/(logpole - $logolder)
            set older = $trial
            set logolder = "$&logpole"
            set trial = "$&next"
          end
        end
      end
      destroy all
    end
    let count = $count + 1
    set count = "$&count"
  end
  if $point = 2
    echo "vctrl_middle_v = $trial"
  end
  echo "pole_{$name}_hz = $pole"

  * Integrate the output noise from 10 Hz to ten times the pole
  * The last argument asks for the summary of every device, which is written to a file of its own.
  * Rz is printed from it because the kit's poly resistors must be seen to make noise.
  let band_top = 10*$pole
  set band_top = "$&band_top"
  noise v(out) vin dec 50 10 $band_top 1
  let noise_uvrms = 1e6*onoise_total
  let rz_uvrms = 1e6*sqrt(onoise_total_r.xrz.x0.rbody^2 + onoise_total_r.xrz.x0.rhead^2)
  let excess = (noise_uvrms/$ktc_uvrms)^2
  echo "noise_{$name}_uvrms = $&noise_uvrms"
  echo "rz_{$name}_uvrms = $&rz_uvrms"
  echo "excess_factor_{$name} = $&excess"
  print all > noise_summary_{$name}.txt

  * Read the density at the pole
  noise v(out) vin lin 1 $pole $pole
  let density_nv = 1e9*onoise_spectrum
  echo "density_{$name}_nv_rthz = $&density_nv"
  destroy all
end
.endc

.end
