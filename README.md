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
                                     --preset-> cauvo_power: followers of vpre and vcm hold I and Q
                                     --ready

  vdda --> cauvo_bias --> vbp, vbpl, vrefm, vcm, vpre, vg1o
  vctrl --> cauvo_tune --> vg2 (buffered, clamped between vg1o - n UT ln 3000 and vg1o)
                           vg2c = vg2 + 0.2 V (PTAT), the cascode gates

        +--> gmo1 (inp Q, inn vcm) --> I --+-- Rz -- Cint -- vss        out_i = I
        |                                  +<-- gmp and loss (inp I, inn vcm, out I)
        +--- Q <-- gmo2 (inp vcm, inn I) <-+
             +-- Rz -- Cint -- vss                                       out_q = Q

  cauvo_ota (gmo1, gmo2, drawn): degenerated lvt PMOS pair, each drain into a cauvo_exp_mirror
  (M1, M2 and a cascode on M2), one mirror output through a PMOS unity mirror to out, the other
  straight to out: gm = K Gm0.
  cauvo_gmp: a lightly degenerated limiting pair and a heavily degenerated loss pair, crossed,
  into one pair of mirrors on vg2, so its net conductance is K (Gp - Gl) with Gp about 1.2 Gl.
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

Each output is rated for a capacitive load of 0.2 pF, which every VCO testbench connects.

## Control range

The control voltage vctrl maps onto the tuning gate vg2 with unity slope, between two clamps that
follow the replica gate vg1o. At vctrl = 0 V the mirror gain K sits at its low clamp, about
1/3000, and at vctrl = vdd at its high clamp, K = 1. Both ends of the range are therefore
reached at every corner by driving vctrl to a rail. The frequency at a given vctrl in between
moves with the corner and the temperature (the 100 kHz setting lies between 0.60 and 0.65 V),
so the host sets vctrl from the frequency that it measures.

| vctrl | Frequency, schematic | Run |
|---|---|---|
| 0 V | 566 Hz (tt), 649 Hz (ss_cold), 549 Hz (ff_hot) | `signoff sim signoff/cauvo.toml tune_low --corner C` |
| vdd | 1.42 MHz (tt), 1.12 MHz (ss_cold), 1.81 MHz (ff_hot) | `signoff sim signoff/cauvo.toml tune_high --corner C` |

## Results

Every figure below comes from the schematic: the leaves are netlisted from xschem and the levels
above are the hand-written SPICE, with estimated wire loads and no extracted layout. They come
from the whole `signoff run signoff/cauvo.toml` that `.ci/run` made on a clean clone, at the
corners tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, resistors and capacitors high) and ff_hot
(1.98 V, 70 C, low), with eight fixed-seed mismatch samples at ss_cold and ff_hot for the two
mismatch rows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency, control voltage at its low end | at most 1000 | 649.17 | Hz | ss_cold | 548.61 | 649.17 | met on the schematic |
| Highest frequency, control voltage at its high end | at least 1000000 | 1.1239e+06 | Hz | ss_cold | 1.1239e+06 | 1.8149e+06 | met on the schematic |
| Lowest frequency under mismatch, at both extreme corners | at most 1000 |  | Hz |  |  |  | not measured |
| Highest frequency under mismatch, at both extreme corners | at least 1000000 |  | Hz |  |  |  | not measured |
| THD at 1 kHz | at most -35 | -41.34 | dBc | ff_hot | -45.754 | -41.34 | met on the schematic |
| THD at 100 kHz | at most -35 | -32.843 | dBc | tt | -33.527 | -32.843 | missed on the schematic |
| THD at 1 MHz | at most -35 | -25.212 | dBc | ff_hot | -26.302 | -25.212 | missed on the schematic |
| Change of the OTA's linear input range over three decades of gm | at most 20 | 19.723 | % | ff_hot | 16.34 | 19.723 | met on the schematic |
| Mirror input loop phase margin at minimum input current | at least 55 | 64.654 | deg | ss_cold | 64.654 | 68.238 | met on the schematic |
| Mirror input loop phase margin at maximum input current | at least 55 | 61.946 | deg | tt | 61.946 | 62.775 | met on the schematic |
| Amplitude error 200 us after power-down is released, 100 kHz setting | at most 10 | 4.9139 | % | ss_cold | 3.0095 | 4.9139 | met on the schematic |
| Supply current in power-down (binding at ff, 1.98 V, 70 C) | at most 100 | 3.9681 | nA | ff_hot | 1.1405 | 3.9681 | met on the schematic |
| Supply current at the 1 MHz setting | at most 140 | 104.1 | uA | tt | 104.1 | 104.1 | met on the schematic |
| Quadrature error of the two outputs at the 100 kHz setting | at most 3 | 1.9128 | deg | tt | 1.9128 | 1.9128 | met on the schematic |
| Peak output amplitude at the 100 kHz setting | at least 50 | 188.89 | mV | ss_cold | 188.89 | 244.52 | met on the schematic |
| Time for the bias current to settle within 5% after the supply is switched on | at most 20 | 8.6293 | us | ss_cold | 2.533 | 8.6293 | met on the schematic |
| Model frequency against the transistor VCO, worst of three control points | at most 5 |  | % |  |  |  | not measured |
| Failed checks of the sequencer's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Violations left after routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 9.064 | ns | tt | 9.064 | 9.064 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.2445 | ns | tt | 0.2445 | 0.2445 | met |
| THD at 10 kHz (stretch) | at most -45 | -41.794 | dBc | ff_hot | -45.673 | -41.794 | missed on the schematic (stretch) |
| Lowest frequency at typical (stretch) | at most 100 | 566.48 | Hz | tt | 566.48 | 566.48 | missed on the schematic (stretch) |
| Amplitude over the last five cycles of the tune_low run, with the low clamp and the rated load | at least 25 | 122.6 | mV | ss_cold | 122.6 | 127.6 | met on the schematic |
| Amplitude over the last five cycles of the tune_high run, with gmp at the top of the range | at least 25 | 328.9 | mV | ss_cold | 328.9 | 359.4 | met on the schematic |

The last column says how each row stands: met, missed, or not measured where the bench gave no
value (a mismatch sample whose oscillation was not sustained). The two stretch rows gate
nothing. That run took 573 s of wall time and 70 CPU minutes on eight cores, including the two
planted faults, both of which were caught.

### Open rows

THD at 100 kHz and at 1 MHz is missed because the amplitude settles at 190 to 390 mV instead of
near 125 mV. gmp's limiting knee is larger than planned, and the net negative conductance of the
loop moves by a factor of two over the range, so gmp settles deep in its compression. Under
mismatch the low clamp of the control range spreads by about 50 mV (sigma) both ways: in half of
the samples it lands where the oscillation dies, and two sustained samples run above 1 kHz. At ss_cold three of eight samples are not sustained
at the top of the range. The three attempts on the amplitude, and the other design failures, are
in `doc/failures.md`. `signoff/pending` lists every open row with its figure, and the parts that
are not built yet: the drawn core, the Verilog-A model, the planted layout and model faults, and
the datasheet. Until the drawn core exists, no figure comes from an extracted layout.

Not run yet: the crossings of the specification's ranges outside CI (slow and cold, fast and hot
at low supply, passives against transistors), and the noise of the outputs.

The main job, `make vco`, simulates the schematic at the 100 kHz setting at tt and plots both
outputs:

![Outputs at the 100 kHz setting, schematic, tt](doc/vco_100k_tt.png)

## Using the project

The project needs these tools on the PATH: ngspice, xschem, Yosys, Icarus Verilog,
OpenROAD with its flow scripts, Magic, Netgen and the sky130A PDK under `$PDK_ROOT`. It also
needs `signoff`, the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is
signed off. Python packages (numpy, scipy, matplotlib, pytest) are installed into a virtual
environment under `build/` by the first `make`.

| Command | What it does |
|---|---|
| `make vco` | The main job: builds everything and runs the VCO at the 100 kHz setting at the typical corner, writing `build/vco.png` with both outputs. |
| `make check` | Runs the tests: pytest on the measurement package, the open items of `signoff/pending`, and `signoff run signoff/cauvo.toml` whole. |

Other targets: `make headroom` and `make review` repeat the runs of the design review, and
`signoff sim signoff/cauvo.toml BENCH --corner tt` runs one testbench at one corner.

Everything that is built goes under `build/`. CI runs `.ci/run`, which calls `make check`.
