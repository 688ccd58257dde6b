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
  (M1, M2 and a cascode on M2), one mirror output through a PMOS unity mirror to out, the other
  straight to out: gm = K Gm0.
  cauvo_gmp, once on each node: an undegenerated limiting pair and a heavily degenerated loss
  pair, crossed, into one pair of mirrors on vg2, both tails stacks of vbp units, so its net
  conductance is K (Gp - Gl) with Gp/Gl of 1.09 to 1.18 over the corners.
```

## Blocks

| Block | Source | Ports |
|---|---|---|
| cauvo_mirror_amp | xschem/cauvo_mirror_amp.sch | inp inn out vbp vdd vss |
| cauvo_bias | xschem/cauvo_bias.sch | vbp vbpl vrefm vcm vpre vg1o vdd vss |
| cauvo_tune | xschem/cauvo_tune.sch | vctrl vg1o vg2 vg2c vbp vdd vss |
| cauvo_power | xschem/cauvo_power.sch | sleep preset i q vcm vpre vbp vdda vdd vss |
| cauvo_exp_mirror | netlist/cauvo_exp_mirror.spice | iin iout vg1 vg2 vg2c vrefm vbp a s vdd vss |
| cauvo_ota | netlist/cauvo_ota.spice, layout/cauvo_ota.tcl | inp inn out vg1 vg2 vg2c vrefm vbp vdd vss |
| cauvo_gmp | netlist/cauvo_gmp.spice | inp inn out vg1 vg2 vg2c vrefm vbp vbpl vdd vss |
| cauvo_vco | netlist/cauvo_vco.spice | vctrl out_i out_q sleep preset vdd vss |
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
range are therefore reached at every corner by driving vctrl to a rail. The frequency at a given
vctrl in between moves with the corner and the temperature, so the host sets vctrl from the
frequency that it measures. The 100 kHz setting lies at SET100, as found by thd_100k in the CI
run described under Results, on the extracted core. Every setting testbench finds its vctrl from
its own DC sweep of cauvo_bias and cauvo_tune and settled probes, runs within 3% of its setting,
and prints the frequency it ran at and its error (f_hz, f_error_pct).

| vctrl | tt | ss_cold | ff_hot | Under mismatch, ss_cold and ff_hot |
|---|---|---|---|---|
| 0 V | 463 Hz | 353 Hz | 641 Hz | 349 to 764 Hz |
| vdd | 1.449 MHz | 1.168 MHz | 1.803 MHz | 1.119 to 1.996 MHz |

These frequencies come from tune_low and tune_high on the extracted core, in the CI run described
under Results. `signoff sim signoff/cauvo.toml tune_low --corner tt` repeats one of them.

## Results

Every figure below comes from the whole `signoff run signoff/cauvo.toml` that `.ci/run` made on a
clean clone of this revision's circuits and testbenches. The VCO testbenches simulate
cauvo_ota as its C-only extraction from the drawn core, with the other leaves netlisted from
xschem and the levels above from the hand-written SPICE. signoff's own status reads "on the
schematic" for every row, because the testbenches also hold schematic cells. linear_range
simulates the extracted core too, while mirror_loop simulates the schematic of the mirror. The
corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, resistors and capacitors high) and ff_hot (1.98 V, 70 C,
low), with eight fixed-seed mismatch samples at ss_cold and ff_hot for the two mismatch rows and
at tt for the clamp step.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency, control voltage at its low end | at most 1000 | 641.05 | Hz | ff_hot | 353.48 | 641.05 | met |
| Highest frequency, control voltage at its high end | at least 1000000 | 1.1677e+06 | Hz | ss_cold | 1.1677e+06 | 1.8029e+06 | met |
| Lowest frequency under mismatch, at both extreme corners | at most 1000 | 763.84 | Hz | ff_hot sample 2 | 348.54 | 763.84 | met |
| Highest frequency under mismatch, at both extreme corners | at least 1000000 | 1.1193e+06 | Hz | ss_cold sample 5 | 1.1193e+06 | 1.9963e+06 | met |
| THD at 1 kHz | at most -35 | -41.891 | dBc | ff_hot | -44.113 | -41.891 | met |
| THD at 100 kHz | at most -35 | -41.035 | dBc | ff_hot | -44.57 | -41.035 | met |
| THD at 1 MHz | at most -35 | -40.079 | dBc | ff_hot | -43.279 | -40.079 | met |
| Change of the OTA's linear input range over three decades of gm | at most 20 | 9.3256 | % | ss_cold | 9.2836 | 9.3256 | met |
| Mirror input loop phase margin at minimum input current | at least 55 | 58.862 | deg | ss_cold | 58.862 | 90.95 | met |
| Mirror input loop phase margin at maximum input current | at least 55 | 58.252 | deg | ss_cold | 58.252 | 67.781 | met |
| Amplitude error 200 us after power-down is released, 100 kHz setting | at most 10 | 9.3113 | % | ss_cold | 1.5668 | 9.3113 | met |
| Supply current in power-down (binding at ff, 1.98 V, 70 C) | at most 100 | 3.9707 | nA | ff_hot | 1.141 | 3.9707 | met |
| Supply current at the 1 MHz setting | at most 140 | 120.18 | uA | tt | 120.18 | 120.18 | met |
| Quadrature error of the two outputs at the 100 kHz setting | at most 3 | 1.0084 | deg | tt | 1.0084 | 1.0084 | met |
| Peak output amplitude at the 100 kHz setting | at least 50 | 173 | mV | ss_cold | 173 | 264.44 | met |
| Time for the bias current to settle within 5% after the supply is switched on | at most 20 | 14.171 | us | ss_cold | 3.9846 | 14.171 | met |
| Model frequency against the transistor VCO, worst of three control points | at most 5 | 2.1189 | % | ff_hot | 1.0637 | 2.1189 | met |
| Failed checks of the sequencer's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Violations left after routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 9.064 | ns | tt | 9.064 | 9.064 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.2445 | ns | tt | 0.2445 | 0.2445 | met |
| THD at 10 kHz (stretch) | at most -45 | -41.323 | dBc | ff_hot | -42.782 | -41.323 | missed (stretch) |
| Lowest frequency at typical (stretch) | at most 100 | 462.79 | Hz | tt | 462.79 | 462.79 | missed (stretch) |
| Amplitude over the last five cycles of the tune_low run, with the low clamp and the rated load | at least 25 | 137.3 | mV | ss_cold | 137.3 | 209.7 | met |
| Amplitude over the last five cycles of the tune_high run, with gmp at the top of the range | at least 25 | 147.4 | mV | ss_cold | 147.4 | 289.7 | met |
| Spread (sigma) of the low clamp step vg2 - vg1o under mismatch | at most 5 | 3.481 | mV | tt, sigma of 8 samples | 3.481 | 3.481 | met |

The model row compares the Verilog-A model, fitted at each corner, with the transistor VCO on
the extracted core. The two stretch rows gate nothing. The three planted faults of this
configuration were caught: two in circuits, among them the slip in the tuning block's unit count
that moves the model's low clamp, and one in the logic.
`signoff run signoff/cauvo_ota.toml` gave SIGNOFF PASS: DRC and LVS clean, the C-only extraction,
the linear range of the drawn core over three decades of gm, and the planted layout fault caught.
The run on `signoff/cauvo.toml` gave SIGNOFF PASS too.

The whole CI run took 1801 s of wall time and 204 CPU minutes on eight cores. That is at the
30-minute aim, and the model bench added about five minutes of it.

### Open items

No row of the specification is open. `signoff/pending` lists four aims of the second cut that are
missed, each with its best figure there. Because that list is not empty, `signoff run --release`
has not been run.

- The amplitude lies at 82 to 370 mV over the corners, settings and mismatch samples instead of
  85 to 160 mV (tune_low, tune_high and the THD testbenches in the CI run, extracted core; 370 mV
  also at one crossing of `make crossings`). At ff_hot the net conductance of node I reaches -10%
  of gm (loop_balance in `make review`), and gmp settles deep in its compression. Every THD row is
  met with it.
- At the negative peak the mirror output stack is 121 mV short of 4 UT + 20 mV at the top of the
  range at ff_hot, and 0.2 mV short at ss_cold (`make headroom`, extracted core).
- The mirror loop at Iss/2 and K = 1 reaches 31.7 MHz at tt, short of 40 MHz (mirror_loop in the
  CI run, schematic of the mirror).
- The mirror loop holds 54.7 degrees at its greatest current at one crossing outside the corners,
  ss at 1.62 V and 0 C with low resistors and capacitors (mirror_loop in `make crossings`,
  schematic of the mirror).

The output noise of one integrator is an estimate from .noise (`make noise`), in the datasheet.

## Design review runs

The runs that are too long for CI are make targets, and their results are in [Review runs](doc/records.md):
`make crossings` (each block's shortest testbench at the crossings of the supply, temperature and
passive ranges), `make headroom` (the room of the mirror output stacks at the negative peak),
`make review` (oscillation, linear range, mirror step, loop balance and the wake-up at the 1 MHz
setting), `make thd-mismatch` (thd_100k over eight mismatch samples at tt and at ff_hot),
`make wakeup-mismatch` (the wake-up over eight mismatch samples at ss_cold), `make model-records`
(the model's tuning curve, long spectra and wake-up at three corners, with the datasheet's plots),
`make model-cards` (the fitted cards of the three corners, copied into `model/`), `make noise`
(the integrator noise estimate with the bias and tuning shares) and `make wakeup-plot` (the
datasheet's wake-up waveform). `signoff sim bench/review.toml node_leakage --corner tt` splits the
floor of the node conductance into the simulator's gmin and device leakage. The findings of the
design review, with their fixes and the run that covers each, are in [Design review](doc/design_review.rst),
and every failed attempt is in [Design failures](doc/failures.md).

The main job, `make vco`, simulates cauvo_top with the extracted core at the 100 kHz setting at tt
and plots both outputs:

![Outputs at the 100 kHz setting, extracted core, tt](doc/vco_100k_tt.png)

The drawn core, 72.8 um by 151.1 um as `make layout` reports it, from `layout/cauvo_ota.tcl`:

![Layout of cauvo_ota](doc/cauvo_ota_layout.png)

## Using the project

The project needs these tools on the PATH: ngspice, OpenVAF, xschem, Yosys, Icarus Verilog,
OpenROAD with its flow scripts, Magic, Netgen, KLayout and the sky130A PDK under `$PDK_ROOT`. It also
needs `signoff`, the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is
signed off. Python packages (numpy, scipy, matplotlib, pytest) are installed into a virtual
environment under `build/` by the first `make`.

| Command | What it does |
|---|---|
| `make vco` | The main job: builds everything and runs the VCO at the 100 kHz setting at the typical corner, writing `build/vco.png` with both outputs. |
| `make check` | Runs the tests: pytest on the measurement package, the open items of `signoff/pending`, and `signoff run` whole on `signoff/cauvo.toml` and `signoff/cauvo_ota.toml`. |

`make layout` draws the core into `build/layout/cauvo_ota.gds`, `make model` compiles the
Verilog-A model into `build/model/cauvo_vco_model.osdi` (a compile error fails the build), and
`signoff sim signoff/cauvo.toml BENCH --corner tt` runs one testbench at one corner.

Everything that is built goes under `build/`. CI runs `.ci/run`, which calls `make check`.
