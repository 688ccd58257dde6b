Cauvo power-down current

.include $ROOT/netlist/cauvo_vco.spice
.include $ROOT/netlist/cauvo_gmp.spice
.include $ROOT/build/rtl/cauvo_sequencer.spice

* Macro supply, split so the sequencer's share shows
vanalog vdd_analog 0 {vdd}
vlogic vdd_logic 0 {vdd}

* Control pin at mid range
vcontrol control 0 {vdd/2}
rcontrol control vctrl 1k

* Always-on clock, reset released, power-down requested
vclock clock_drive 0 pulse(0 {vdd} 15.2588u 2n 2n 15.2568u 30.5176u)
rclock clock_drive clk 1k
vreset reset_drive 0 {vdd}
rreset reset_drive rst_n 1k
vpd pd_drive 0 {vdd}
rpd pd_drive pd 1k

xvco vctrl out_i out_q sleep preset vdd_analog 0 cauvo_vco
xsequencer clk rst_n pd sleep preset ready vdd_logic 0 cauvo_sequencer

* Loads
cloadi out_i 0 0.2p
cloadq out_q 0 0.2p
cready ready 0 10f

* Average over two whole clock periods after the rail has decayed
.tran 20n 132u
.meas tran analog_a avg i(vanalog) from=70u to=131.0352u
.meas tran logic_a avg i(vlogic) from=70u to=131.0352u
.meas tran header_na param='-analog_a*1e9'
.meas tran sequencer_na param='-logic_a*1e9'
.meas tran current_na param='-(analog_a+logic_a)*1e9'
.end
