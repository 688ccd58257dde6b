* Cauvo macro top

.subckt cauvo_top vctrl out_i out_q pd clk rst_n ready vdd vss
xvco vctrl out_i out_q sleep preset vdd vss cauvo_vco
xsequencer clk rst_n pd sleep preset ready vdd vss cauvo_sequencer

* Estimated wire loads
cwsleep sleep vss 10f
cwpreset preset vss 20f    $ runs to both switch pairs
.ends cauvo_top
