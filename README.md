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
                                     --preset-> cauvo_power switches: I to vpre, Q to vcm
                                     --ready

  vdda --> cauvo_bias --> vbp, vbpl, vrefm, vcm, vpre, vg1o
  vctrl --> cauvo_tune --> vg2 (clamped between vg1o - n UT ln 20000 and vg1o), vg2p

        +--> gmo1 (inp Q, inn vcm) --> I --+-- Rz -- Cint -- vss        out_i = I
        |                                  +<-- gmp (inp I, inn vcm, out I)
        +--- Q <-- gmo2 (inp vcm, inn I) <-+
             +-- Rz -- Cint -- vss                                       out_q = Q

  cauvo_ota (gmo1, gmo2): degenerated lvt PMOS pair, each drain into a cauvo_exp_mirror,
  one mirror output through a PMOS unity mirror to out, the other straight to out: gm = K Gm0.
  cauvo_gmp: the same topology scaled to a twentieth of the current, on vbpl and vg2p.
```

## Blocks

| Block | Source | Ports |
|---|---|---|
| cauvo_mirror_amp | xschem/cauvo_mirror_amp.sch | inp inn out vbp vdd vss |
| cauvo_bias | xschem/cauvo_bias.sch | vbp vbpl vrefm vcm vpre vg1o vdd vss |
| cauvo_tune | xschem/cauvo_tune.sch | vctrl vg1o vg2 vg2p vbp vdd vss |
| cauvo_power | xschem/cauvo_power.sch | sleep preset i q vcm vpre vdda vdd vss |
| cauvo_exp_mirror | netlist/cauvo_exp_mirror.spice | iin iout vg1 vg2 vrefm vbp a s vdd vss |
| cauvo_ota | netlist/cauvo_ota.spice | inp inn out vg1 vg2 vrefm vbp vdd vss |
| cauvo_gmp | netlist/cauvo_gmp.spice | inp inn out vg1 vg2 vrefm vbp vdd vss |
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

TABLE

RUNINFO

### Open rows

THD at 100 kHz and at 1 MHz is missed because the amplitude settles at 190 to 390 mV instead of
near 125 mV. gmp's limiting knee is larger than planned, and the net negative conductance of the
loop moves by a factor of two over the range, so gmp settles deep in its compression. Under
mismatch the low clamp of the control range spreads by about 50 mV (sigma), and in half of the
samples it lands where the oscillation dies. At ss_cold three of eight samples are not sustained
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

The project needs the tools of the `chip` machine: ngspice, xschem, Yosys, Icarus Verilog,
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
