# Cauvo

Cauvo is a quadrature OTA-C sinusoidal VCO, built as a hard macro on SKY130 for a wearable
bio-impedance spectroscopy chip. One control voltage sweeps it from below 1 kHz to above 1 MHz.
Two integrators in a loop give the sine (out_i) and cosine (out_q) outputs, and a third OTA (gmp)
acts as a negative conductance that sustains and limits the oscillation. The transconductance of
each OTA is tuned by exponential current mirrors in weak inversion, while its tail current stays
at its maximum. The linear input range of the OTAs, and with it the distortion, therefore stays
flat over the tuning range. Between measurement bursts the macro gates its own analog supply,
and it wakes from a preset integrator state.

The mirror is the active-input type of "A 7-Decades Tuning Range CMOS OTA-C Sinusoidal VCO"
(Serrano-Gotarredona and Linares-Barranco, section I): a small amplifier drives the common
source of a weak-inversion pair, so the mirror gain is K = exp((vg2 - vg1)/(n UT)). The OTA is
the constant-linear-range OTA of section II of that paper, and the oscillator is the one of its
section III.

## Block diagram

```
  pd, clk, rst_n --> cauvo_sequencer --sleep--> cauvo_power header --> vdda (gated)
                                     --preset-> cauvo_power: followers of buffered copies of vpre and vcm
                                                hold I and Q, switched at their outputs
                                     --ready

  vdda --> cauvo_bias --> vbp, vbpl, vrefm, vcm, vpre, vg1o
  vctrl --> cauvo_tune --> vg2 (buffered, clamped between vg1o - n UT ln N and vg1o, N about 3800)
                           vg2c = vg2 + 0.2 V (PTAT), the cascode gates

        +--> gmo1 (inp Q, inn vcm) --> I --+-- Rz -- Cint -- vss        out_i = I
        |                                  +<-- gmp half and loss (inp I, inn vcm, out I)
        +--- Q <-- gmo2 (inp vcm, inn I) <-+
             +-- Rz -- Cint -- vss                                       out_q = Q
             +<-- gmp half and loss (inp Q, inn vcm, out Q)

  cauvo_ota (gmo1, gmo2, drawn): degenerated lvt PMOS pair, each drain into a cauvo_exp_mirror
  (M1, M2 and a cascode on M2), one mirror output through a cascoded PMOS unity mirror to out,
  the other straight to out: gm = K Gm0.
  cauvo_gmp, once on each node: an undegenerated limiting pair and a heavily degenerated loss
  pair, crossed, into one pair of mirrors on vg2, both tails stacks of vbp units, so its net
  conductance is K (Gp - Gl) with Gp/Gl of 1.09 to 1.18 over the corners.

  cauvo_agc (block only, not yet in cauvo_vco): out_i, out_q --> lvt PMOS followers --> NMOS
  squarers, summed against a squarer on the reference step vamp --> err = G (A^2 - vamp^2)
```

The regulated mode, in which a loop holds the amplitude at 125 mV, is being built. Its amplitude
detector cauvo_agc, with the reference vamp, and its actuator cauvo_gmp_agc, a linear gmp whose
strength is set by the control voltage vx - vxr, exist as blocks with their own testbenches
(agc_detector in CI, actuator_balance and actuator_linear_range in `bench/review.toml`).
cauvo_vco_agc is cauvo_vco with the actuator in place of each gmp half. The controller and the pin
agc are not yet part of the macro, so every figure below is of the free-running mode. The blocks
are described in [Regulated mode](doc/regulated_mode.md).

## Blocks

| Block | Source | Ports |
|---|---|---|
| cauvo_mirror_amp | xschem/cauvo_mirror_amp.sch | inp inn out vbp vdd vss |
| cauvo_bias | xschem/cauvo_bias.sch | vbp vbpl vrefm vcm vpre vg1o vdd vss |
| cauvo_tune | xschem/cauvo_tune.sch | vctrl vg1o vg2 vg2c vbp vdd vss |
| cauvo_power | xschem/cauvo_power.sch | sleep preset i q vcm vpre vbp vdda vdd vss |
| cauvo_agc | xschem/cauvo_agc.sch, written by xschem/make_agc_leaf.py | out_i out_q vcm vbp agc err vamp vamp_ref vdd vss |
| cauvo_exp_mirror | netlist/cauvo_exp_mirror.spice | iin iout vg1 vg2 vg2c vrefm vbp a s vdd vss |
| cauvo_ota | netlist/cauvo_ota.spice, layout/cauvo_ota.tcl | inp inn out vg1 vg2 vg2c vrefm vbp vdd vss |
| cauvo_gmp | netlist/cauvo_gmp.spice | inp inn out vg1 vg2 vg2c vrefm vbp vbpl vdd vss |
| cauvo_gmp_agc | netlist/cauvo_gmp.spice | inp inn out vg1 vg2 vg2c vrefm vbp vbpl vx vxr agc vdd vss |
| cauvo_gmp_strength | netlist/cauvo_gmp.spice | vxr agc vbp vdd vss |
| cauvo_vco | netlist/cauvo_vco.spice | vctrl out_i out_q sleep preset vdd vss |
| cauvo_vco_agc | netlist/cauvo_vco_agc.spice | vctrl out_i out_q sleep preset agc vx vxr vdd vss |
| cauvo_sequencer | rtl/cauvo_sequencer.sv | clk rst_n pd sleep preset ready |
| cauvo_top | netlist/cauvo_top.spice | vctrl out_i out_q pd clk rst_n ready vdd vss |
| cauvo_vco_model | model/cauvo_vco_model.va | vctrl out_i out_q vdd vss |

Each output is rated for a capacitive load of 0.2 pF, which every VCO testbench connects. The
[datasheet](doc/datasheet.md) gives the pins, the control law, every figure over the corners, the
wake-up, the supply currents, a noise estimate and the Verilog-A model.

## Model

`model/cauvo_vco_model.va` is the behavioural view of cauvo_vco, compiled by OpenVAF. It holds
the tuning law (the step of vg2 below vg1o between two soft clamps, and the mirror gain in the EKV
form), the two gmo and a half of gmp and its loss on each node as tanh limiters with a one-pole
lag each, the
output conductances, Rz, Cint and the node capacitance, and no events. The testbench `model`
fits its parameters at each corner from block runs of the tuning block (a DC sweep of vctrl),
the transconductors (AC at 13 control points and transfer ramps, with the real bias and tuning)
and the integrator nodes of the VCO (AC with both nodes held at vcm), then runs the model and the
transistor VCO from the preset state at vctrl = 0, the middle of the tuning step and vdd. It
prints the fitted card and the worst frequency error, model.frequency_error_pct. The fitted
cards of the three corners are committed as `model/cauvo_vco_model.CORNER.card`, written by the
testbench and copied by `make model-cards`, and the defaults of the .va are the tt card. The
testbench also prints card_change_pct, the largest change of any fitted parameter against the
committed card of its corner, which the own row model_card_change holds within 1%. signoff's
rebuilt check could not serve here, because it compares files before the testbenches run.

## Control range

The control voltage vctrl sets the tuning gate vg2 through a buffer, between two clamps that follow
the replica gate vg1o. Over the middle of the span between the clamps vg2 moves 0.86 mV for each mV
of vctrl (tune_clamp at the four crossings of `make crossings`, schematic of cauvo_bias and
cauvo_tune). At vctrl = 0 V the mirror gain K sits at its low clamp, n UT ln N below vg1o from a
density-ratio replica (N about 3800), and at vctrl = vdd at its high clamp, K = 1. Both ends of the
range are therefore reached at every corner by driving vctrl to a rail. Under mismatch at ss_cold
the ring can stop at the low clamp. The frequency at a given vctrl in between moves with the
corner and the temperature, so you set vctrl from the frequency that you measure (the datasheet
gives a procedure). The 100 kHz setting lies at
<!-- vctrl_100k begin -->0.645 V at tt, 0.669 V at ss_cold and 0.617 V at ff_hot<!-- vctrl_100k end -->,
as found by thd_100k in the CI run described under Results, on the extracted core. Every setting
testbench finds its vctrl from its own DC sweep of cauvo_bias and cauvo_tune and settled probes,
runs within 3% of its setting, and prints the frequency it ran at and its error (f_hz,
f_error_pct).

The ends of the range come from tune_low and tune_high on the extracted core, in the CI run
described under Results:

<!-- tuning_ends begin -->
| vctrl | tt | ss_cold | ff_hot | Under mismatch, ss_cold and ff_hot |
|---|---|---|---|---|
| 0 V | 450 Hz | 345 Hz | 624 Hz | 319 Hz to 717 Hz |
| vdd | 1.434 MHz | 1.151 MHz | 1.810 MHz | 1.082 MHz to 2.024 MHz |
<!-- tuning_ends end -->

A mismatch draw at ss_cold can stop oscillating at vctrl = 0 V. The eight samples of the CI run all
sustain there.

`signoff sim signoff/cauvo.toml tune_low --corner tt` repeats one of them.

## Results

Every figure below comes from the whole `signoff run signoff/cauvo.toml` that `.ci/run` made on a
clean clone of this revision's circuits and testbenches, and the tables are written from its run
folder by `make datasheet RUN=build/signoff/cauvo`. The VCO testbenches simulate cauvo_ota as its
C-only extraction from the drawn core, with the other leaves netlisted from xschem and the levels
above from the hand-written SPICE. signoff's status reads "on the schematic" for every row,
because the testbenches also hold schematic cells. linear_range simulates the extracted core too,
while mirror_loop simulates the schematic of the mirror. The corners are tt (1.8 V, 27 C),
ss_cold (1.62 V, 0 C, resistors and capacitors high) and ff_hot (1.98 V, 70 C, low), with eight
fixed-seed mismatch samples at ss_cold and ff_hot for the two mismatch rows and at tt for the
clamp step.

<!-- checks begin -->
The run gave SIGNOFF PASS.

| Check | Status | Items passed | Wall time, s |
|---|---|---|---|
| lock | pass | 2 of 2 | 0 |
| logic | n/a | no items | 0 |
| liberty | n/a | no items | 0 |
| arcs | n/a | no items | 0 |
| reference | n/a | no items | 0 |
| spec | pass | 29 of 29 | 1438 |
| rebuilt | n/a | no items | 0 |
| goals | n/a | no items | 0 |
| faults | pass | 4 of 4 | 226 |
<!-- checks end -->

<!-- spec begin -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency, control voltage at its low end | at most 1000 | 623.81 | Hz | ff_hot | 344.56 | 623.81 | met on the schematic |
| Highest frequency, control voltage at its high end | at least 1000000 | 1.1509e+06 | Hz | ss_cold | 1.1509e+06 | 1.8101e+06 | met on the schematic |
| Lowest frequency under mismatch, at both extreme corners | at most 1000 | 717.33 | Hz | ff_hot sample 6 | 318.57 | 717.33 | met on the schematic |
| Highest frequency under mismatch, at both extreme corners | at least 1000000 | 1.0816e+06 | Hz | ss_cold sample 7 | 1.0816e+06 | 2.024e+06 | met on the schematic |
| THD at 1 kHz | at most -35 | -51.535 | dBc | tt | -52.298 | -51.535 | met on the schematic |
| THD at 100 kHz | at most -35 | -51.108 | dBc | ff_hot | -53.343 | -51.108 | met on the schematic |
| THD at 1 MHz | at most -35 | -49.962 | dBc | ff_hot | -50.748 | -49.962 | met on the schematic |
| Change of the OTA's linear input range over three decades of gm | at most 20 | 10.155 | % | ff_hot | 9.0817 | 10.155 | met on the schematic |
| Mirror input loop phase margin at minimum input current | at least 55 | 75.42 | deg | ss_cold | 75.42 | 86.738 | met on the schematic |
| Mirror input loop phase margin at maximum input current | at least 55 | 57.961 | deg | tt | 57.961 | 62.273 | met on the schematic |
| Amplitude error 200 us after power-down is released, 100 kHz setting | at most 10 | 0.14703 | % | ff_hot | 0.044039 | 0.14703 | met on the schematic |
| Supply current in power-down (binding at ff, 1.98 V, 70 C) | at most 100 | 3.9742 | nA | ff_hot | 1.1411 | 3.9742 | met on the schematic |
| Supply current at the 1 MHz setting | at most 140 | 124.38 | uA | tt | 124.38 | 124.38 | met on the schematic |
| Quadrature error of the two outputs at the 100 kHz setting | at most 3 | 0.037672 | deg | tt | 0.037672 | 0.037672 | met on the schematic |
| Peak output amplitude at the 100 kHz setting | at least 50 | 111.05 | mV | ss_cold | 111.05 | 148.54 | met on the schematic |
| Time for the bias current to settle within 5% after the supply is switched on | at most 20 | 17.5 | us | ss_cold | 4.5498 | 17.5 | met on the schematic |
| Model frequency against the transistor VCO, worst of three control points | at most 5 | 1.9814 | % | ff_hot | 1.4351 | 1.9814 | met on the schematic |
| Failed checks of the sequencer's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Violations left after routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 9.064 | ns | tt | 9.064 | 9.064 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.2445 | ns | tt | 0.2445 | 0.2445 | met |
| THD at 10 kHz (stretch) | at most -45 | -49.707 | dBc | ff_hot | -50.659 | -49.707 | met on the schematic (stretch) |
| Lowest frequency at typical (stretch) | at most 100 | 450.36 | Hz | tt | 450.36 | 450.36 | missed on the schematic (stretch) |
| Amplitude over the last five cycles of the tune_low run, with the low clamp and the rated load | at least 25 | 82.32 | mV | ss_cold | 82.32 | 122 | met on the schematic |
| Amplitude over the last five cycles of the tune_high run, with gmp at the top of the range | at least 25 | 100.3 | mV | ss_cold | 100.3 | 165.4 | met on the schematic |
| Spread (sigma) of the low clamp step vg2 - vg1o under mismatch | at most 5 | 2.2704 | mV | tt, sigma of 8 samples | 2.2704 | 2.2704 | met on the schematic |
| Largest change of a fitted model parameter against the committed card of its corner | at most 1 | 0 | % | tt | 0 | 0 | met on the schematic |
| Phase of out_q against out_i at the 100 kHz setting, positive when out_q leads | at least 87, at most 93 | 90.072 | deg | ss_cold | 90.017 | 90.072 | met on the schematic |
| Amplitude of a quadrature pair at 100 kHz at which the detector error crosses zero | at least 118.75, at most 131.25 | 121.09 | mV | ff_hot | 121.09 | 123.8 | met on the schematic |
| Capacitance that the detector adds to out_i at 1 MHz | at most 170 | 1.9177 | fF | ss_cold | 1.4115 | 1.9177 | met on the schematic |
<!-- spec end -->

The model row compares the Verilog-A model, fitted at each corner, with the transistor VCO on
the extracted core, and the card row compares that fit with the committed card. The stretch rows
gate nothing. The four planted faults of this configuration were caught: two in the VCO's
circuits (among them the slip in the tuning block's unit count that moves the model's low clamp),
one in the amplitude detector and one in the logic. The detector's fault is caught at ss_cold and
ff_hot, where its error no longer changes sign. `signoff run signoff/cauvo_ota.toml` checks the
drawn core (DRC and LVS, the C-only extraction, the linear range of the drawn core over three
decades of gm, and the planted layout fault), and it gave SIGNOFF PASS in the same CI run, with
an area of 11,831 um2. `signoff run --release` was not run on this revision, because
`signoff/pending` is not empty.

The run folder does not keep the wall time of the whole CI run. `.ci/run` prints it as its last
line, and for the run above it was 1732 s on eight cores, with nothing else running on the machine.
The shell's own count of the CPU time of the whole run was 192.7 minutes of user time and 3.3 of
system time. The time of each testbench comes from the spans of its run folders
(`python -m measure.bench_times build/signoff/cauvo`, which `.ci/run` also prints at its end),
and the groups of the CPU budget add them up:

<!-- bench_groups begin -->
| Group | CPU minutes | Budget, CPU minutes |
|---|---|---|
| Tuning ends with their mismatch runs | 44.1 | 50 |
| THD rows | 49.5 | 40 |
| Oscillation, wake-up, supply and model | 51.2 | 35 |
| Block testbenches and logic | 40.3 | 20 |
| All | 185.2 | 145 |
<!-- bench_groups end -->

<!-- bench_times begin -->
| Testbench | Runs | CPU minutes | Longest run, s |
|---|---|---|---|
| tune_high | 19 | 25.8 | 92 |
| model | 3 | 19.2 | 412 |
| wakeup | 3 | 18.9 | 385 |
| tune_low | 19 | 18.3 | 107 |
| thd_1m | 3 | 16.2 | 387 |
| linear_range | 3 | 15.8 | 382 |
| thd_100k | 3 | 11.5 | 236 |
| thd_1k | 3 | 10.9 | 229 |
| thd_10k | 3 | 10.9 | 225 |
| oscillation | 3 | 10.7 | 231 |
| tune_clamp | 8 | 9.9 | 79 |
| power_down | 3 | 6.7 | 138 |
| bias_startup | 3 | 3.2 | 75 |
| mirror_loop | 3 | 2.6 | 62 |
| supply_1m | 1 | 2.4 | 145 |
| sequencer_flow | 1 | 1.3 | 80 |
| agc_detector | 3 | 0.8 | 18 |
| sequencer_tb | 1 | 0.0 | 1 |
| all | 85 | 185.2 | 412 |
<!-- bench_times end -->

### Open items

No row of the specification is open. `signoff/pending` lists the aims of the third revision of the
plan that are missed and the parts of the regulated mode that are not built, each with its best
figure:

- The regulated mode is not part of the macro yet. Its detector and actuator are built as blocks
  (see [Regulated mode](doc/regulated_mode.md)). Over eight mismatch samples the detector balances
  at 108.2 to 131.9 mV, wider than 5% of 125 mV, and at one control voltage the actuator's
  strength at the ends of the range lies 12 to 20% below that at 100 kHz.
- The top of the range keeps little excess conductance under mismatch. Rz was shortened to l = 16
  so that every sample sustains (least 65.9 mV at ss_cold), and the mirror output stacks at the
  top at ff_hot (1.7 to 2.0 MHz) now lack 13.1 mV of their room on the nominal and up to 67.8 mV
  in the samples (tune_high over eight samples, extracted core). The top has one settled state
  (top_states).
- Under mismatch THD reaches -41.4 to -43.9 dBc at 10 kHz, 100 kHz and 1 MHz at tt and ff_hot, short
  of the -45 dBc aimed for, from H2 driven by the random offsets of the nodes (up to 47 mV)
  (`make thd-mismatch`, extracted core). The locked -35 dBc holds with 6.4 dB to spare.
- The ring's centre is within 1 mV of vcm at 100 kHz and 1 MHz, but up to 6 mV off at the low
  clamp at ff_hot.
- Under mismatch the first cycle after the release lay -27.1 to +11.2% from the preset amplitude,
  against 10%, on an earlier revision (`make wakeup-mismatch`, not rerun).
- The mirror loop holds 53.9 degrees at its greatest current at ss, 1.62 V, 0 C with low
  resistors and capacitors, a crossing outside the corners (mirror_loop, schematic of the mirror),
  and it is not yet judged on the extraction of a drawn mirror cell.
- The 100 Hz stretch row: with the simulator's gmin the floor of the node conductance at tt is
  56 pS, more than the K-scaled net at 100 Hz, so the clamp ratio was not raised (node_leakage).
- The CI run's testbenches took 185.2 CPU minutes against the plan's 160, over budget in three of
  the four groups (see above).

The output noise of one integrator is an estimate from .noise (`make noise`), in the datasheet.

## Design review runs

The runs that are too long for CI are make targets, and their results are in [Review runs](doc/records.md):
`make crossings` (each block's shortest testbench at the crossings of the supply, temperature and
passive ranges), `make headroom` (the room of the mirror output stacks at the negative peak, at
both ends and over the eight mismatch samples of tune_high at ff_hot, and the top_states trial),
`make review` (oscillation, linear range, mirror step, loop balance and the wake-up at the 1 MHz
setting), `make thd-mismatch` (thd_10k, thd_100k and thd_1m over eight mismatch samples at tt and
at ff_hot),
`make wakeup-mismatch` (the wake-up over eight mismatch samples at ss_cold), `make model-records`
(the model against the transistors at thirteen control points, and its tuning curve, long
spectra and wake-up, at three corners, with the datasheet's plots),
`make model-cards` (the fitted cards of the three corners, copied into `model/`), `make noise`
(the integrator noise estimate with the bias and tuning shares) and `make wakeup-plot` (the
datasheet's wake-up waveform). `signoff sim bench/review.toml node_leakage --corner tt` splits the
floor of the node conductance into the simulator's gmin and device leakage. The findings of the
design review, with their fixes and the run that covers each, are in [Design review](doc/design_review.rst),
and every failed attempt is in [Design failures](doc/failures.md).

The main job, `make vco`, simulates cauvo_top with the extracted core at the 100 kHz setting at tt
and plots both outputs:

![Outputs at the 100 kHz setting, extracted core, tt](doc/vco_100k_tt.png)

The drawn core, 72.8 um by 161.7 um as `make layout` reports it, from `layout/cauvo_ota.tcl`, as
`klayout -zz -r layout/plot_layout.py` draws it from the GDS of this revision:

![Layout of cauvo_ota](doc/cauvo_ota_layout.png)

## Using the project

You need these tools on the PATH: ngspice, OpenVAF, xschem, Yosys, Icarus Verilog,
OpenROAD with its flow scripts, Magic, Netgen, KLayout and the sky130A PDK under `$PDK_ROOT`. You also
need `signoff`, the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is
signed off. Python packages (numpy, scipy, matplotlib, pytest) are installed into a virtual
environment under `build/` by the first `make`.

| Command | What it does |
|---|---|
| `make vco` | The main job: builds everything and runs the VCO at the 100 kHz setting at the typical corner, writing `build/vco.png` with both outputs. |
| `make check` | Runs the tests: pytest on the measurement package, the open items of `signoff/pending`, and `signoff run` whole on `signoff/cauvo.toml` and `signoff/cauvo_ota.toml`. |

`make layout` draws the core into `build/layout/cauvo_ota.gds`, `make model` compiles the
Verilog-A model into `build/model/cauvo_vco_model.osdi` (a compile error fails the build), and
`signoff sim signoff/cauvo.toml BENCH --corner tt` runs one testbench at one corner.

After a whole run, `make datasheet RUN=build/signoff/cauvo` writes every table and figure of this
README and of the datasheet that quotes the run. Each one sits between two markers, HTML
comments that give its name with begin and end, so edit the text around the markers and not
between them. Add `RECORDS=build/review` after `make model-records` to write the model records
too, which are otherwise left as they are. The script fails, and writes neither file, when a row,
file, column or figure that it needs is missing or garbled, and a rerun on the same run folder
leaves both files unchanged.

Everything that is built goes under `build/`. CI runs `.ci/run`, which calls `make check`.
