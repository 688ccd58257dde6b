"""VCO benches: tuning ends, distortion, oscillation, supply and wake-up"""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .signal import (_half_swing, amplitude, cycle_mean, envelope_at, envelope_trend, frequency, fundamental_amplitude,
                     quadrature_error, rising_crossings, thd)
from .waves import MeasureError, checked, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
LOAD = "0.2p"
RELEASE = 2e-6
BOLTZMANN_OVER_Q = 8.617333e-5
SLOPE_FACTOR = 1.3
TOLERANCE = 0.05
ATTEMPTS = 5
SEQUENCER_CELLS = ROOT / "build" / "rtl" / "cauvo_sequencer.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CLOCK_HZ = 32768.0
EDGE = 2e-9
PD_FALLS = 1.5 / CLOCK_HZ + EDGE / 2 + 20e-9

# The sequencer releases the preset at most 61 us after pd falls
RELEASE_LATEST = 100e-6

# The clock edge that releases the preset kicks out_i by several millivolts
PRESET_LEAD = 100e-9

# Sustained oscillation at the ends of the control range
FLOOR = 0.025
FIRST_CYCLES, MOST_CYCLES = 40, 320
GUESS_LOW, GUESS_HIGH = 300.0, 1.0e6
TUNE_RUNS = 6


@dataclass
class Corner:
    """What signoff tells a command bench."""

    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float
    name: str

    @classmethod
    def from_environment(cls):
        try:
            return cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]),
                       float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), os.environ.get("SIGNOFF_CORNER", "?"))
        except KeyError as missing:
            raise MeasureError(f"{missing.args[0]} is not set: run this through signoff") from None

    @property
    def thermal_voltage(self):
        return BOLTZMANN_OVER_Q * (self.temp + 273.15)


def say(text):
    print(text, file=sys.stderr, flush=True)


# Decks

def vco_deck(corner, title, vctrl, analysis, saved, top=False, sources=""):
    """A deck around cauvo_vco (or cauvo_top), each output loaded by the rated capacitance."""
    cells = [f".include {corner.header}", f".include {corner.netlist}", f".include {ROOT}/netlist/cauvo_gmp.spice",
             f".include {ROOT}/netlist/cauvo_vco.spice"]
    if top:
        cells += [f".include {KIT_CELLS}", f".include {SEQUENCER_CELLS}", f".include {ROOT}/netlist/cauvo_top.spice"]
    lines = [f"* {title}", *cells, "",
             "* Supply and control pin",
             "vsupply vdd 0 {vdd}",
             f"vcontrol control 0 {vctrl:.6f}",
             "rcontrol control vctrl 1k",
             "ccontrol vctrl 0 1p"]
    if top:
        lines += ["xdut vctrl out_i out_q pd clk rst_n ready vdd 0 cauvo_top"]
    else:
        lines += ["", "* Sequencer stand-in drives, through 1 kohm with 2 ns edges",
                  "vsleep sleep_drive 0 0",
                  "rsleep sleep_drive sleep 1k",
                  f"vpreset preset_drive 0 pwl(0 {{vdd}} {RELEASE:g} {{vdd}} {RELEASE + 2e-9:g} 0)",
                  "rpreset preset_drive preset 1k",
                  "xvco vctrl out_i out_q sleep preset vdd 0 cauvo_vco"]
    lines += [sources, "* Rated output load", f"cloadi out_i 0 {LOAD}", f"cloadq out_q 0 {LOAD}", "",
              ".control", "set num_threads=1", analysis, f"wrdata {title}.txt {saved}", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(corner, title, text):
    """Run one deck in the run folder; any ngspice error fails the bench."""
    deck = corner.folder / f"{title}.sp"
    log = corner.folder / f"{title}.log"
    deck.write_text(text)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    output = log.read_text(errors="replace")
    trouble = re.findall(r"(?im)^.*(error|timestep too small|aborted|singular matrix).*$", output)
    if done.returncode or trouble:
        raise MeasureError(f"ngspice failed on {deck.name} ({trouble[0].strip() if trouble else f'exit {done.returncode}'}); see {log}")
    return corner.folder / f"{title}.txt"


# Control voltage search

def tuning_curve(corner):
    """(vctrl, vg2 - vg1o) from a DC sweep of the control voltage over the bias and tuning blocks alone."""
    lines = ["* tuning", f".include {corner.header}", f".include {corner.netlist}", "",
             "vsupply vdd 0 {vdd}",
             "vcontrol vctrl 0 0",
             "xbias vbp vbpl vrefm vcm vpre vg1o vdd 0 cauvo_bias",
             "xtune vctrl vg1o vg2 vg2c vbp vdd 0 cauvo_tune",
             "", ".control", "set num_threads=1", f"dc vcontrol 0 {corner.vdd:.4f} 0.01",
             "wrdata tuning.txt v(vg2)-v(vg1o)", ".endc", ".end", ""]
    path = simulate(corner, "tuning", "\n".join(lines))
    controls, (steps,) = read_wrdata(path, 1)
    return controls, steps


def transient(corner, title, vctrl, cycles, expected, saved="v(out_i) v(out_q)"):
    stop = float(f"{RELEASE + cycles / expected:.6g}")
    step = 1 / (expected * 200)
    analysis = f"tran {step:.4g} {stop:.6g} 0 {step:.4g}"
    path = simulate(corner, title, vco_deck(corner, title, vctrl, analysis, saved))
    return path, stop


def probe(corner, title, vctrl, expected):
    """Frequency at one control voltage, from a short run; a lower frequency than expected gets one longer run."""
    for stretch in (1, 4):
        path, stop = transient(corner, f"{title}_{stretch}", vctrl, 6 * stretch, expected)
        scale, (first, _) = read_wrdata(path, 2, stop=stop)
        try:
            return frequency(scale, first, start=RELEASE + 1 / expected)
        except MeasureError:
            say(f"{title}: fewer cycles than expected at {vctrl:.4f} V, trying a longer run")
    raise MeasureError(f"no oscillation at vctrl = {vctrl:.4f} V")


def find_setting(corner, target):
    """The control voltage for `target` Hz, within 5%, by log-linear steps along the tuning curve."""
    controls, steps = tuning_curve(corner)
    rising = np.flatnonzero(np.diff(steps) > 1e-4)
    if len(rising) < 10:
        raise MeasureError("vg2 does not follow the control voltage")
    low, high = rising[0], rising[-1] + 1
    controls, steps = controls[low:high + 1], np.maximum.accumulate(steps[low:high + 1])
    top = probe(corner, "top", controls[-1], 1.5e6)
    say(f"{corner.name}: {top / 1e6:.4g} MHz at vctrl = {controls[-1]:.4f} V, the top of the tuning curve")
    slope = 1 / (SLOPE_FACTOR * corner.thermal_voltage)
    known = (steps[-1], top)
    wanted = steps[-1] + math.log(target / top) / slope
    for attempt in range(ATTEMPTS):
        vctrl = float(np.interp(wanted, steps, controls))
        found = probe(corner, f"search{attempt}", vctrl, target)
        reached = float(np.interp(vctrl, controls, steps))
        say(f"{corner.name}: {found:.5g} Hz at vctrl = {vctrl:.4f} V")
        if abs(found / target - 1) <= TOLERANCE:
            return vctrl, found
        if abs(reached - known[0]) > 1e-3 and found != known[1]:
            slope = math.log(found / known[1]) / (reached - known[0])
        if slope <= 0:
            raise MeasureError("the frequency does not rise with the control voltage")
        known = (reached, found)
        wanted = reached + math.log(target / found) / slope
    raise MeasureError(f"no control voltage gave {target:g} Hz within 5% in {ATTEMPTS} runs")


# Benches

def bench_tune(corner, end):
    """Frequency at one end of the control range, reported only for a settled, sustained oscillation.

    The run is doubled from 40 cycles up to 320 until the envelope changes by less than 0.5% over
    ten cycles, so a slow ring is judged where it ends and not where it starts. A settled envelope
    must lie above 25 mV. Every run after the first is sized by the frequency that the run before
    found. A run at a guessed frequency that shows too few cycles is repeated, while one at a
    measured frequency has a ring that died out. The guesses lie below the slowest corner's ends
    (about 350 Hz and 1.17 MHz at ss_cold), so the first run is long enough at every corner: its
    cost is set by the guess, at 200 steps a guessed cycle, so a faster oscillation only gets more
    cycles in the same run.
    """
    vctrl = 0.0 if end == "low" else corner.vdd
    rate = GUESS_LOW if end == "low" else GUESS_HIGH
    wanted, measured = FIRST_CYCLES, False
    for attempt in range(TUNE_RUNS):
        path, stop = transient(corner, f"tune_{end}_{attempt}", vctrl, wanted + 2, rate)
        scale, (first, _) = read_wrdata(path, 2, stop=stop)
        swings = _swings(scale, first, RELEASE)
        if len(swings) < 0.9 * wanted:

            # A run sized by a measured frequency that shows too few cycles has a ring that died out
            if measured or (attempt and len(swings) < 2):
                fall = f", falling from {1e3 * swings[0]:.1f} to {1e3 * swings[-1]:.1f} mV" if swings else ""
                raise MeasureError(f"the oscillation is not sustained: it stops after {len(swings)} cycles{fall}")
            measured = len(swings) >= 2
            rate = 0.9 * frequency(scale, first, start=RELEASE) if measured else rate / 8
            say(f"{corner.name}: {len(swings)} whole cycles, running again at {rate:.4g} Hz")
            continue

        # Judge the envelope, and double the run while it still moves
        state, change = envelope_trend(swings)
        recent = float(np.mean(swings[-5:]))
        say(f"{corner.name}: {len(swings)} cycles, {1e3 * recent:.1f} mV over the last five, {change:+.2f}% over ten cycles, {state}")
        if state == "settled" or wanted >= MOST_CYCLES or (state == "decaying" and recent < FLOOR):
            break
        wanted, rate, measured = 2 * wanted, _late_frequency(scale, first), True
    else:
        raise MeasureError(f"no judgement of the envelope in {TUNE_RUNS} runs, {len(swings)} whole cycles in the last")

    print(f"amplitude_last_mv = {1e3 * recent:.4g}")
    print(f"envelope_change_pct = {change:.4g}")
    print(f"cycles_run = {len(swings)}")
    late = swings[len(swings) // 2:]
    trend = (f"{1e3 * recent:.1f} mV, {change:+.2f}% over the last ten of {len(swings)} cycles, "
             f"{1e3 * min(late):.1f} to {1e3 * max(late):.1f} mV over the last {len(late)}")
    if state == "decaying" or recent < FLOOR:
        raise MeasureError(f"the oscillation is not sustained: {trend}")
    if state == "growing":
        raise MeasureError(f"the oscillation is not settled: {trend}")
    print(f"f_hz = {_late_frequency(scale, first):.6g}")


def _late_frequency(scale, values):
    """Frequency over the second half of the whole cycles after the preset.

    The preset can start the ring several times larger than it settles, and crossings judged on
    the whole record would then miss the small late cycles.
    """
    keep = scale >= RELEASE
    late = values[keep][len(values[keep]) // 2:]
    crossings = rising_crossings(scale[keep], values[keep], level=float(np.mean(late)), hysteresis=0.05)
    if len(crossings) < 6:
        raise MeasureError(f"{max(len(crossings) - 1, 0)} whole cycles after the preset, at least 5 are needed")
    return frequency(scale, values, start=crossings[len(crossings) // 2])


def _swings(scale, values, start):
    """Half swings of the whole cycles after start.

    Cycles are counted about the mean of the later half, because the first swing after the
    preset can be large and lopsided while the ring settles about an offset mean.
    """
    keep = scale >= start
    late = values[keep][len(values[keep]) // 2:]
    crossings = rising_crossings(scale[keep], values[keep], level=float(np.mean(late)), hysteresis=0.05)
    return [_half_swing(scale, values, first, last) for first, last in zip(crossings[:-1], crossings[1:])]


def settled_run(corner, title, target, settle, measured, saved):
    """The saved vectors at the target setting, and the time after the settling cycles."""
    vctrl, _ = find_setting(corner, target)
    path, stop = transient(corner, title, vctrl, settle + measured, target, saved)
    scale, values = read_wrdata(path, len(saved.split()), stop=stop)
    return vctrl, scale, values, RELEASE + settle / target


def output_figures(scale, first, second, cycles=None, start=None):
    """Frequency of out_i and the peak amplitudes of both outputs, over the same span of whole cycles."""
    amplitudes = [1e3 * amplitude(scale, values, cycles, start) for values in (first, second)]
    return {"f_hz": frequency(scale, first, cycles, start), "amplitude_i_mv": amplitudes[0], "amplitude_q_mv": amplitudes[1],
            "amplitude_mv": min(amplitudes)}


def thd_figures(scale, first, second, vg2, start):
    """Distortion of both outputs, their amplitudes and the ripple of vg2 at the fundamental."""
    figures = output_figures(scale, first, second, start=start)
    figures["thd_i_dbc"], figures["thd_q_dbc"] = (thd(scale, values, start=start) for values in (first, second))
    figures["thd_dbc"] = max(figures["thd_i_dbc"], figures["thd_q_dbc"])
    figures["vg2_ripple_mv"] = 1e3 * fundamental_amplitude(scale, first, vg2, start=start)
    return figures


def bench_thd(corner, target):
    vctrl, scale, (first, second, vg2), start = settled_run(corner, "thd", target, 10, 30, "v(out_i) v(out_q) v(xvco.vg2)")
    return {"vctrl_v": vctrl, **thd_figures(scale, first, second, vg2, start)}


def sequencer_sources():
    """Clock, reset and power-down request for cauvo_top, pd falling at PD_FALLS.

    The clock rises at half a period and every period after, so pd falls 20 ns after a rising clk
    edge and the preset is held for the longest time. The run tightens the truncation error
    tolerance (trtol), because with the default the kit's flops lose their state at ff_hot.
    """
    period = 1 / CLOCK_HZ
    return "\n".join([
        "* Always-on clock, reset and power-down request, through 1 kohm with 2 ns edges",
        f"vclock clock_drive 0 pulse(0 {{vdd}} {period / 2:.6g} {EDGE} {EDGE} {period / 2 - EDGE:.6g} {period:.6g})",
        "rclock clock_drive clk 1k",
        "vreset reset_drive 0 {vdd}",
        "rreset reset_drive rst_n 1k",
        f"vpd pd_drive 0 pwl(0 {{vdd}} {PD_FALLS:.6g} {{vdd}} {PD_FALLS + EDGE:.6g} 0)",
        "rpd pd_drive pd 1k",
        "cready ready 0 10f",
        ".option trtol=1"])


def top_run(corner, title, target, span, saved):
    """The setting, the scale, the preset and the saved vectors of cauvo_top, run until `span` after pd falls."""
    vctrl, _ = find_setting(corner, target)
    stop = float(f"{PD_FALLS + span:.6g}")
    step = 1 / (target * 200)
    deck = vco_deck(corner, title, vctrl, f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", f"{saved} v(xdut.preset)", top=True,
                    sources=sequencer_sources())
    scale, (*values, preset) = read_wrdata(simulate(corner, title, deck), 1 + len(saved.split()), stop=stop)
    return vctrl, scale, preset, values


def bench_oscillation(corner, target):
    """Frequency, amplitudes and quadrature error of cauvo_top, 30 cycles after the sequencer releases the preset."""
    settle, measured = 30, 10
    vctrl, scale, preset, (first, second) = top_run(corner, "oscillation", target,
                                                    RELEASE_LATEST + (settle + measured + 2) / target, "v(out_i) v(out_q)")
    start = released(scale, preset, corner.vdd) + settle / target
    return {"vctrl_v": vctrl, **output_figures(scale, first, second, measured, start),
            "quadrature_error_deg": quadrature_error(scale, first, second, measured, start)}


def bench_supply(corner, target):
    vctrl, scale, (first, current), start = settled_run(corner, "supply", target, 10, 20, "v(out_i) i(vsupply)")
    return {"vctrl_v": vctrl, "f_hz": frequency(scale, first, cycles=10, start=start),
            "current_ua": -1e6 * cycle_mean(scale, first, current, cycles=10, start=start)}


def wakeup_figures(scale, preset, first, second, vpre, vcm, vdd, later, settled_cycles=10, vbp=None, kick_cycles=3):
    """Wake-up figures: the release time, the amplitude error `later` after pd falls, and the preset state.

    The preset state is taken 100 ns before the release, against vpre and vcm at that time and
    against their means over the settled cycles at the end of the run. The preset amplitude A0 is
    out_i less vcm at that time, and the first whole cycle of out_i after the release is compared
    with it (negative when the cycle falls short). The kicks are the largest excursions of vcm and
    vbp from their values at that time, over the first `kick_cycles` cycles after the release.
    """
    release = released(scale, preset, vdd)
    errors = []
    for values in (first, second):
        settled = amplitude(scale, values, cycles=settled_cycles, start=release)
        early = envelope_at(scale, values, PD_FALLS + later, start=release)
        errors.append(100 * abs(early / settled - 1))
    before = release - PRESET_LEAD
    if np.interp(before, scale, preset) < 0.9 * vdd:
        raise MeasureError(f"the preset is not held {1e9 * PRESET_LEAD:.0f} ns before its release")
    held_i, held_q, held_vpre, held_vcm = (float(np.interp(before, scale, values)) for values in (first, second, vpre, vcm))
    running_vpre, running_vcm = (cycle_mean(scale, first, values, cycles=settled_cycles, start=release) for values in (vpre, vcm))
    figures = {"release_us": 1e6 * (release - PD_FALLS), "amplitude_error_pct": max(errors),
               "preset_i_error_mv": 1e3 * (held_i - held_vpre), "preset_q_error_mv": 1e3 * (held_q - held_vcm),
               "preset_i_vs_running_mv": 1e3 * (held_i - running_vpre), "preset_q_vs_running_mv": 1e3 * (held_q - running_vcm)}

    # Compare the first whole cycle with the preset amplitude
    preset_amplitude = held_i - held_vcm
    if preset_amplitude <= 0:
        raise MeasureError(f"out_i is held {1e3 * preset_amplitude:.1f} mV from vcm, not above it")
    swings = _swings(scale, first, release)
    if not swings:
        raise MeasureError("no whole cycle of out_i after the release")
    figures["preset_amplitude_mv"] = 1e3 * preset_amplitude
    figures["first_cycle_error_pct"] = 100 * (swings[0] / preset_amplitude - 1)

    # Take the kicks over the first cycles, timed by the settled frequency
    span = kick_cycles / frequency(scale, first, cycles=settled_cycles, start=release)
    kicks = {"vcm_kick_mv": vcm} if vbp is None else {"vcm_kick_mv": vcm, "vbp_kick_mv": vbp}
    for name, values in kicks.items():
        times, values = checked(scale, values)
        base = float(np.interp(before, times, values))
        shift = values[(times >= release) & (times <= release + span)] - base
        figures[name] = 1e3 * float(shift[np.argmax(np.abs(shift))])
    return figures


def bench_wakeup(corner, target):
    later = 200e-6

    # Run 50 cycles past the 200 us point, and 12 more for the settled cycles
    vctrl, scale, preset, (first, second, vpre, vcm, vbp) = top_run(
        corner, "wakeup", target, later + (50 + 12) / target,
        "v(out_i) v(out_q) v(xdut.xvco.vpre) v(xdut.xvco.vcm) v(xdut.xvco.vbp)")
    return {"vctrl_v": vctrl, **wakeup_figures(scale, preset, first, second, vpre, vcm, corner.vdd, later, vbp=vbp)}


def released(scale, preset, vdd):
    """The first sample after pd falls at which the preset lies below half the supply."""
    _, preset = checked(scale, preset)
    below = np.flatnonzero((scale > PD_FALLS) & (preset < vdd / 2))
    if len(below) == 0:
        raise MeasureError("preset was never released")
    return float(scale[below[0]])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m measure.vcobench")
    parser.add_argument("bench", choices=["tune", "thd", "oscillation", "supply", "wakeup"])
    parser.add_argument("--end", choices=["low", "high"], help="tune: the end of the control range")
    parser.add_argument("--target", type=float, help="the frequency setting in Hz")
    args = parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        if args.bench == "tune":
            bench_tune(corner, args.end)
            return 0
        if args.target is None:
            raise MeasureError(f"{args.bench} needs --target")
        function = {"thd": bench_thd, "oscillation": bench_oscillation, "supply": bench_supply, "wakeup": bench_wakeup}[args.bench]
        for key, value in function(corner, args.target).items():
            print(f"{key} = {value:.6g}")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
