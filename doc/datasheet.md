# Cauvo datasheet

Cauvo is a quadrature sinusoidal VCO for bio-impedance spectroscopy on SKY130. One control
voltage sweeps it from below 1 kHz to above 1 MHz, and it gives two sines in quadrature (out_i,
and out_q leading it by a quarter period) about a common mode near 0.64 V. Two OTA-C integrators
in a loop set the frequency, and a transconductor (gmp) against a designed loss on each
integrator node sustains and limits the amplitude. Each OTA
keeps its tail current fixed and is tuned by exponential current mirrors in weak inversion, so
its linear input range, and with it the distortion, stays flat over the range. Between
measurement bursts the macro gates its own analog supply and wakes from a preset integrator
state.

```
  pd, clk, rst_n --> sequencer --sleep--> supply header --> bias --> vcm, vpre, vg1o
                               --preset-> I held at vpre, Q held at vcm
                               --ready
  vctrl --> tuning block --> vg2 (clamped between vg1o - n UT ln N and vg1o)

        +--> gmo1 (inp Q, inn vcm) --> I --+-- Rz -- Cint        out_i
        |                                  +<-- gmp half and loss (inp I)
        +--- Q <-- gmo2 (inp vcm, inn I) <-+
             +-- Rz -- Cint                                       out_q
             +<-- gmp half and loss (inp Q)
```

Every figure below names the run that made it and its view. "Extracted core" means that the OTA
core (cauvo_ota) is simulated as its C-only extraction from the drawn layout, with the other
blocks netlisted from their schematics. "Schematic" means the schematic alone, and "model" means
the Verilog-A model with its parameters fitted at that corner. "The CI run" is the whole
`signoff run signoff/cauvo.toml` that `.ci/run` made on a clean clone of this revision. Every
table and figure that quotes it is written by `make datasheet RUN=build/signoff/cauvo` from that
run's folder, and the model records by `make datasheet RECORDS=build/review` after
`make model-records`.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vctrl | input, analog | 0 V to vdd | Frequency control. vdd gives the top of the range. 0 V gives the bottom at the corners, but under mismatch at ss_cold the ring can stop there, so keep vctrl at or above the 1 kHz setting that you measure. |
| out_i | output, analog | vcm with <!-- pin_amplitude begin -->82 to 165 mV<!-- pin_amplitude end --> peak | Sine output, rated for 0.2 pF |
| out_q | output, analog | as out_i | Quadrature output, leading out_i by 90 degrees, rated for 0.2 pF |
| pd | input, digital | vdd logic | Power-down request, active high. It gates the analog supply at once. |
| clk | input, digital | vdd logic | Always-on clock, 32.768 kHz, which times the wake-up |
| rst_n | input, digital | vdd logic | Reset, active low. Low holds the macro powered down. |
| ready | output, digital | vdd logic | High once the preset is released and the oscillation runs |
| vdd | supply | 1.62 to 1.98 V | Supply |
| vss | supply | 0 V | Ground |

The common mode is vcm, <!-- vcm begin -->0.643 V at tt, 0.604 V at ss_cold and 0.689 V at ff_hot<!-- vcm end --> (the operating point of the
model bench in the CI run, extracted core). The peak amplitude lies at
<!-- amplitude begin -->82 to 165 mV over the corners and settings, and at 49 to 227 mV over the mismatch samples at the ends of the range<!-- amplitude end -->
(the THD, oscillation, tune_low and tune_high testbenches in the CI run, extracted core). out_q
leads out_i by <!-- quadrature begin -->90.0 to 90.1 degrees<!-- quadrature end --> at the 100 kHz setting
at every corner (quadrature_phase_deg of the oscillation testbench in the CI run, positive when
out_q leads). The outputs have no buffer. Each one drives its load directly from an integrator node, so the
load adds to the integrating capacitance and lowers the frequency. The figures hold for 0.2 pF
on each output.

## Operating conditions

| Condition | Range |
|---|---|
| Supply vdd | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| Load on out_i and out_q | 0.2 pF each |
| Clock | 32.768 kHz |
| Corners simulated | tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, resistors and capacitors high), ff_hot (1.98 V, 70 C, low) |

## Control law

The tuning block maps vctrl onto the mirror gate vg2 between two clamps that follow the replica
gate vg1o, and the mirror gain K sets the transconductance of every OTA. Below about 0.35 V the
low clamp holds K near its least value, and above about 0.9 V the high clamp holds K = 1, so both
ends of the range are reached by driving vctrl to a rail at every corner (model curves below).
Under mismatch at ss_cold the ring can stop at the low clamp.
Between the clamps the frequency rises by at most the slope below, which is the steepest local
slope of the law of the card that the model bench fitted at each corner in the CI run (model):

<!-- law begin -->
| Corner | K at vctrl = 0 | Steepest slope, % per mV | vctrl for a decade there, mV |
|---|---|---|---|
| tt | 1/3199 | 2.39 | 96 |
| ss_cold | 1/3383 | 2.60 | 88 |
| ff_hot | 1/2901 | 2.11 | 109 |
<!-- law end -->

![Control law](model_tuning.png)

The curves come from the model at each corner and the circles from the transistor VCO with the
extracted core, both from `make model-records`. The model's law is

    K = F(x1 + dV / (2 n UT)) / F(x1),   F(x) = ln^2(1 + e^x),   f = K gm0 / (2 pi C)

where dV = vg2 - vg1o follows vctrl between its soft clamps, x1 is set by the inversion
coefficient of the mirror input device, and C is the integrating capacitance with the node and
load capacitance. This form follows the measured gain within <!-- law_misfit begin -->2.34% (at ss_cold)<!-- law_misfit end -->
over 13 points of the range at every corner, where a plain exponential cannot follow the bend
near K = 1 (block runs of the model bench in the CI run, extracted core).

The ends of the range come from tune_low and tune_high in the CI run (extracted core):

<!-- tuning_ends begin -->
| vctrl | tt | ss_cold | ff_hot | Under mismatch, ss_cold and ff_hot |
|---|---|---|---|---|
| 0 V | 450 Hz | 345 Hz | 624 Hz | 319 Hz to 717 Hz |
| vdd | 1.434 MHz | 1.151 MHz | 1.810 MHz | 1.082 MHz to 2.024 MHz |
<!-- tuning_ends end -->

A mismatch draw at ss_cold can stop oscillating at vctrl = 0 V. The eight samples of the CI run all
sustain there.

## Setting the frequency

The frequency at a given vctrl moves with the corner and the temperature. The settings that the
THD testbenches found in the CI run, with their frequency error, are below (extracted core):

<!-- settings begin -->
| Setting | tt | ss_cold | ff_hot | Spread over the corners, mV |
|---|---|---|---|---|
| 1 kHz | 0.410 V (-0.1%) | 0.468 V (+0.5%) | 0.313 V (+0.3%) | 155 |
| 10 kHz | 0.547 V (+0.5%) | 0.578 V (+0.5%) | 0.507 V (+0.5%) | 71 |
| 100 kHz | 0.645 V (+0.5%) | 0.669 V (+0.6%) | 0.617 V (+0.5%) | 52 |
| 1 MHz | 0.808 V (+0.5%) | 0.860 V (+0.5%) | 0.775 V (+0.4%) | 85 |
<!-- settings end -->

You should therefore set vctrl from a frequency that you measure, for example by counting cycles
of out_i through a comparator against clk:

1. Start at the typical setting for the target, read off the control law above.
2. Measure the frequency f over enough cycles for the resolution that you need.
3. Move vctrl by ln(f_target / f) divided by the local slope of the law, at least about
   <!-- efold begin -->38 mV<!-- efold end --> per e-fold where the law is steepest (the table above gives the mV for a decade).
4. Repeat from step 2 until the error is small enough.

The law is exponential only between the clamps, so a step that lands near a clamp moves the
frequency less than step 3 predicts, and the loop needs one more step. The amplitude settles
after a change of K over some tens of cycles (see Wake-up), so measure the distortion only once
it has settled.

## Figures over the corners

The table holds every row of the CI run. A dash in a corner cell means that the row does not
run at that corner, and the mismatch column gives the worst of the fixed-seed samples or their
statistic. The margin is that of the worst value in the row, from its nearer limit.

<!-- rows begin -->
| Row | Limit | tt | ss_cold | ff_hot | Mismatch, worst | Margin | View |
|---|---|---|---|---|---|---|---|
| Lowest frequency, control voltage at its low end | at most 1000 Hz | 450.4 | 344.6 | 623.8 | - | 376.2 | extracted core |
| Highest frequency, control voltage at its high end | at least 1e6 Hz | 1.434e6 | 1.151e6 | 1.81e6 | - | 1.509e5 | extracted core |
| Lowest frequency under mismatch, at both extreme corners | at most 1000 Hz | - | - | - | 717.3 (ff_hot sample 6) | 282.7 | extracted core |
| Highest frequency under mismatch, at both extreme corners | at least 1e6 Hz | - | - | - | 1.082e6 (ss_cold sample 7) | 8.159e4 | extracted core |
| THD at 1 kHz | at most -35 dBc | -51.54 | -52.3 | -51.93 | - | 16.54 | extracted core |
| THD at 100 kHz | at most -35 dBc | -52.16 | -53.34 | -51.11 | - | 16.11 | extracted core |
| THD at 1 MHz | at most -35 dBc | -50.38 | -50.75 | -49.96 | - | 14.96 | extracted core |
| Change of the OTA's linear input range over three decades of gm | at most 20 % | 9.509 | 9.082 | 10.16 | - | 9.845 | extracted core |
| Mirror input loop phase margin at minimum input current | at least 55 deg | 77.82 | 75.42 | 86.74 | - | 20.42 | schematic |
| Mirror input loop phase margin at maximum input current | at least 55 deg | 57.96 | 58.24 | 62.27 | - | 2.961 | schematic |
| Amplitude error 200 us after power-down is released, 100 kHz setting | at most 10 % | 0.1372 | 0.04404 | 0.147 | - | 9.853 | extracted core |
| Supply current in power-down (binding at ff, 1.98 V, 70 C) | at most 100 nA | 1.558 | 1.141 | 3.974 | - | 96.03 | extracted core |
| Supply current at the 1 MHz setting | at most 140 uA | 124.4 | - | - | - | 15.62 | extracted core |
| Quadrature error of the two outputs at the 100 kHz setting | at most 3 deg | 0.03767 | - | - | - | 2.962 | extracted core |
| Peak output amplitude at the 100 kHz setting | at least 50 mV | 127 | 111 | 148.5 | - | 61.05 | extracted core |
| Time for the bias current to settle within 5% after the supply is switched on | at most 20 us | 9.337 | 17.5 | 4.55 | - | 2.5 | schematic |
| Model frequency against the transistor VCO, worst of three control points | at most 5 % | 1.435 | 1.894 | 1.981 | - | 3.019 | model against the extracted core |
| Failed checks of the sequencer's self-checking bench | at most 0 | 0 | - | - | - | 0 | RTL |
| Outputs unknown after reset, in Icarus | at most 0 | 0 | - | - | - | 0 | RTL |
| Violations left after routing | at most 0 | 0 | - | - | - | 0 | routed gates |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 9.064 | - | - | - | 9.064 | routed gates |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.2445 | - | - | - | 0.2445 | routed gates |
| THD at 10 kHz (stretch) | at most -45 dBc (stretch) | -50.41 | -50.66 | -49.71 | - | 4.707 | extracted core |
| Lowest frequency at typical (stretch) | at most 100 Hz (stretch) | 450.4 | - | - | - | -350.4 | extracted core |
| Amplitude over the last five cycles of the tune_low run, with the low clamp and the rated load | at least 25 mV | 101.4 | 82.32 | 122 | - | 57.32 | extracted core |
| Amplitude over the last five cycles of the tune_high run, with gmp at the top of the range | at least 25 mV | 123.1 | 100.3 | 165.4 | - | 75.3 | extracted core |
| Spread (sigma) of the low clamp step vg2 - vg1o under mismatch | at most 5 mV | - | - | - | 2.27 (tt, sigma of 8 samples) | 2.73 | schematic |
| Largest change of a fitted model parameter against the committed card of its corner | at most 1 % | 0 | 0 | 0 | - | 1 | model against the extracted core |
| Phase of out_q against out_i at the 100 kHz setting, positive when out_q leads | 87 to 93 deg | 90.04 | 90.07 | 90.02 | - | 2.928 | extracted core |
| Amplitude of a quadrature pair at 100 kHz at which the detector error crosses zero | 118.8 to 131.2 mV | 123.2 | 123.8 | 121.1 | - | 2.341 | schematic |
| Capacitance that the detector adds to out_i at 1 MHz | at most 170 fF | 1.635 | 1.918 | 1.412 | - | 168.1 | schematic |
<!-- rows end -->

The stretch rows gate nothing.

## Distortion and amplitude

The THD rows above come from the transistor VCO with the extracted core, over 30 cycles that
start once the envelope has changed by under 0.5% over ten cycles, at each setting. Every THD
figure lies between <!-- thd_span begin -->-53.3 and -49.7 dBc, and the worst is at 10 kHz at ff_hot<!-- thd_span end -->.
Each testbench prints H2 to H5 on both outputs, and the largest of them at each setting is below
(CI run, extracted core):

<!-- harmonics begin -->
| Setting | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 kHz | H3, -54.0 dBc (out_i) | H3, -55.2 dBc (out_i) | H3, -53.1 dBc (out_q) |
| 10 kHz | H3, -53.2 dBc (out_i) | H2, -53.4 dBc (out_q) | H3, -52.3 dBc (out_i) |
| 100 kHz | H3, -52.7 dBc (out_q) | H3, -53.6 dBc (out_q) | H3, -52.0 dBc (out_q) |
| 1 MHz | H2, -52.3 dBc (out_q) | H2, -52.3 dBc (out_q) | H3, -52.9 dBc (out_q) |
<!-- harmonics end -->

Because gmp and its loss are split over both integrator nodes, the third harmonics of the two
halves partly cancel, and out_i and out_q lie within about 1 dB of each other. Under mismatch,
over eight samples at tt and ff_hot, THD lies between -50.8 and -41.4 dBc at 10 kHz, 100 kHz and
1 MHz, where H2 from the random offset of each node (up to 47 mV) rises to about -42 dBc
(`make thd-mismatch`, extracted core).

The model carries the long spectra over the whole range, from 128 cycles after its envelope has
settled to within 0.5% over ten cycles (`make model-records`):

![THD against frequency, model](model_thd.png)

![Amplitude against frequency, model](model_amplitude.png)

These model plots were made before gmp was split over both integrator nodes, and were not made
again. The model's limiters give only odd harmonics. It holds no source of even harmonics (the
ripple on vg2, the offset of node I, mismatch), so its THD holds only the limiters' part and is
not a prediction of the transistor THD. Its amplitude differs from the transistor VCO's by
<!-- model_amplitude begin -->+2% to +108%<!-- model_amplitude end --> at the three compared points of the
model bench (CI run), because the amplitude rests on the small difference of gmp, the loss and
the excess phase, and the model fits each of these within 1 to 2%.

## Wake-up

pd high gates the analog supply at once. When pd falls, the sequencer holds I at vpre and Q at
vcm for up to two clock periods (at most 61 us), then releases the preset and raises ready. The
oscillation starts from the preset offset of I, A0 = vpre - vcm, which lies within
<!-- wake_preset begin -->1.8% of the settled amplitude at 100 kHz: 126 mV at tt, 113 mV at ss_cold and 146 mV at ff_hot against a settled 127, 111 and 149 mV<!-- wake_preset end --> (the wakeup and oscillation testbenches in the
CI run, extracted core). The followers that hold I and Q take their own
buffered copies of vpre and vcm and are switched at their outputs, so releasing them moves vcm by
less than 1 mV and vbp by about 3 mV, which follows vdda.

![Wake-up at 100 kHz, extracted core, tt](wakeup_100k_tt.png)

The waveform comes from the wakeup testbench at tt (`make wakeup-plot`, cauvo_top with the
sequencer as kit cells, extracted core), made before gmp was split and not made again. 200 us
after pd falls the amplitude lies within <!-- wake_error begin -->0.04 to 0.15%<!-- wake_error end -->
of its final value over the corners (wake_amplitude in the CI run), and within 3.94% over eight
mismatch samples at ss_cold (`make wakeup-mismatch`). The envelope of the model from the preset
state is below, with <!-- records_wake begin -->0.08 to 0.20%<!-- records_wake end --> left at
200 us after the release (`make model-records`, made with the plots).

![Wake-up envelope, model](model_wakeup.png)

## Supply current

<!-- supply begin -->
| Condition | Current | Run |
|---|---|---|
| Running at the 1 MHz setting, tt (1.8 V, 27 C) | 124.4 uA | supply_1m in the CI run, extracted core |
| Power-down, ff_hot (1.98 V, 70 C) | 3.974 nA | power_down in the CI run, extracted core |
<!-- supply end -->

## Output noise

ngspice has no periodic noise analysis, so the output noise of one integrator is an estimate
from .noise. gmo1 is closed as a follower on node I, with Rz, Cint, the rated load, the inputs of
gmo2 and gmp, and the real bias and tuning blocks (`make noise`, extracted core). Integrated from
10 Hz to ten times the pole, it gives:

| Setting | tt | ss_cold | ff_hot |
|---|---|---|---|
| vctrl = 0, pole near the lowest frequency | 0.32 mV rms | 0.29 mV rms | 0.36 mV rms |
| Pole at 30 kHz | 0.39 mV rms | 0.40 mV rms | 0.42 mV rms |
| vctrl = vdd, pole near the highest frequency | 0.61 mV rms | 0.60 mV rms | 0.65 mV rms |

That is 33 to 137 times kT/C of the 1.45 pF node. These figures were made before gmp was split
and were not made again. On this revision at tt the bias block (vcm, vbp and vg1o) gives 46% of the noise power at the top of the
range, 41% with the pole at 30 kHz and 21% at vctrl = 0, and the tuning block under 0.5%
(`signoff sim bench/review.toml integrator_noise --corner tt`, which prints bias_share and
tune_share), so that share appears on out_i and out_q alike. The
estimate leaves out the large-signal behaviour of the oscillator (the compression of gmp, noise
folded by the swing, its conversion into phase noise), noise on vctrl and vg2, node Q, the supply
header, and mismatch.

## Drawn core

The OTA core is drawn as one cell, 72.8 um by 161.7 um (11,800 um2) as `make layout` reports it.
It holds the degenerated input pair and the weak-inversion mirror pairs in common centroid, with
dummies and guard rings. The rest of the macro (bias, tuning, gmp, capacitors, power switch and
sequencer) is not drawn, so the macro has no area figure yet.

![Layout of cauvo_ota](cauvo_ota_layout.png)

## Verilog-A model

`model/cauvo_vco_model.va` has the pins vctrl, out_i, out_q, vdd and vss and compiles with OpenVAF
(`make model` writes `build/model/cauvo_vco_model.osdi`). It holds the tuning law above, two
transconductors gmo and the pair gmp and loss, each limited as i_max tanh(y + c y^3) with
y = g v / i_max and each with a one-pole lag, the output conductances, Rz and Cint, and the node
capacitance without the load. Its parameters are fitted at each corner by the model bench from
block runs of the tuning block, the transconductors and the integrator nodes. The cards of the
three corners are committed as `model/cauvo_vco_model.tt.card`, `.ss_cold.card` and
`.ff_hot.card`, and the defaults of the source are the tt card, so the model runs as fitted at
tt without a card. Use the card of your corner with `.model NAME cauvo_vco_model` and the card's
parameters. It uses no events.

At the three control points (vctrl = 0, the middle of the tuning step and vdd) the model agrees
with the transistor VCO within <!-- model_agreement begin -->1.4% at tt, 1.9% at ss_cold and 2.0% at ff_hot<!-- model_agreement end -->
(model bench in the CI run, against the extracted core). Between those points the error is
larger, near the steepest part of the law.
<!-- records begin -->At the thirteen control points of `make model-records` on this revision the model's frequency lies within -1.75 to +1.97% of the transistors' at tt, -2.52 to +2.37% at ss_cold and -1.98 to +1.87% at ff_hot, and its amplitude within -2.5 to +112%, the worst near the top of the range at ss_cold (model against the extracted core). The testbench then stopped at ss_cold and ff_hot in its long-spectrum step, so the plots below were not made again.<!-- records end -->

Use the model for frequency and for long runs. Do not use it for even-order distortion, for the
amplitude to better than the error above, or for anything in power-down.

## Regulated mode

The regulated mode, in which a loop will hold the amplitude at 125 mV, is not yet part of the
macro. Its amplitude detector (cauvo_agc) and its actuator, a linear gmp whose strength is set by
a control voltage, are built as blocks and described in [Regulated mode](regulated_mode.md). The
rows agc_balance and agc_input_cap in the table above are the detector's.

## Not characterised

- Phase noise and jitter, beyond the integrator noise estimate above.
- Supply rejection, and the response to noise or steps on vctrl.
- Temperatures outside 0 to 70 C and supplies outside 1.62 to 1.98 V.
- Loads other than 0.2 pF on each output.
- The layout of everything but the OTA core, and with it the extracted parasitics of those blocks.
- A set amplitude. The free-running amplitude follows gmp's compression, so it moves with the
  corner, the setting and mismatch (see Pins). The regulated mode, which will hold it, is not yet
  part of the macro, and its detector is characterised at block level only.
