"""Synthetic waveform cases"""

# Generated files: sine_quadrature.txt, sine_decay.txt, sine_truncated.txt, sine_garbled.txt,
# linear_range.txt, harmonics.txt, envelopes.txt, sine_cut_exponent.txt. Run
# `python3 tests/cases/make_cases.py` from the project root to write them.

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
FREQUENCY = 12.5e3
AMPLITUDE = 0.12
MIDDLE = 0.6
SECOND, THIRD = 0.01, 0.005
SKEW_DEG = 2.0
TAU = 0.4e-3
MOST_POINTS = 200000

# Harmonic case at the 100 kHz setting: (order, relative amplitude, phase in degrees)
TONE_HZ = 100e3
TONE_CYCLES = 12
I_AMPLITUDE, Q_AMPLITUDE = 0.12, 0.10
I_HARMONICS = [(2, 0.01, 0), (3, 0.005, 30), (5, 0.008, 0), (7, 0.006, 60), (9, 0.005, 0), (10, 0.03, 0)]
Q_HARMONICS = [(2, 0.03, 90), (4, 0.01, 0), (6, 0.006, 45), (8, 0.004, 0)]
Q_SKEW_DEG = 1.5
VG2_MIDDLE, VG2_RIPPLE, VG2_SECOND = 0.45, 0.003, 0.005

# Envelope case
ENVELOPE_CYCLES = 20
RATIO = 1.03
DRIFT = 0.06


def uneven_times(cycles, points, seed):
    """Time points with ngspice-like uneven steps."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.3, 1.7, cycles * points)
    times = np.concatenate([[0.0], np.cumsum(steps)])
    return times / times[-1] * cycles / FREQUENCY


def ngspice_times(stop, largest, seed):
    """Time points as ngspice's step control leaves them.

    The first step is tiny and every later one grows by at most a factor of two up to the largest
    step, and a step now and then is cut to an eighth, as after a rejected time point.
    """
    generator = np.random.default_rng(seed)
    times, step = [0.0], largest * 1e-6
    for _ in range(MOST_POINTS):
        if times[-1] >= stop:
            break
        times.append(min(times[-1] + step, stop))
        step = min(largest, step * (0.125 if generator.random() < 0.03 else generator.uniform(1.0, 2.0)))
    else:
        raise SystemExit(f"more than {MOST_POINTS} time points up to {stop:g} s")
    return np.array(times)


def tone(times, phase_deg=0.0):
    phase = 2 * np.pi * FREQUENCY * times + np.radians(phase_deg)
    return MIDDLE + AMPLITUDE * (np.sin(phase) + SECOND * np.sin(2 * phase) + THIRD * np.sin(3 * phase))


def rich_tone(times, amplitude, harmonics, phase_deg=0.0):
    phase = 2 * np.pi * TONE_HZ * times + np.radians(phase_deg)
    shape = np.sin(phase) + sum(share * np.sin(order * phase + np.radians(shift)) for order, share, shift in harmonics)
    return MIDDLE + amplitude * shape


def write(name, times, *vectors, number=" {:.9e}"):
    lines = ["".join(number.format(time) + number.format(value) for value in values) for time, values in zip(times, zip(*vectors))]
    (HERE / name).write_text("\n".join(lines) + "\n")


def write_ngspice(name, times, *vectors):
    """Write in the layout of ngspice's wrdata, a space either side of every number."""
    write(name, times, *vectors, number=" {:.10e} ")


def main():
    times = uneven_times(12, 100, 7)
    in_phase, quadrature = tone(times), tone(times, -(90 + SKEW_DEG))
    write("sine_quadrature.txt", times, in_phase, quadrature)

    # Decaying tone for the envelope
    decay = MIDDLE + AMPLITUDE * np.exp(-times / TAU) * np.sin(2 * np.pi * FREQUENCY * times)
    write("sine_decay.txt", times, decay)

    # Broken files
    text = (HERE / "sine_quadrature.txt").read_text()
    (HERE / "sine_truncated.txt").write_text(text[: len(text) // 3 + 17])
    lines = text.split("\n")
    lines[300] = lines[300][:20] + " nan-ish garbage"
    (HERE / "sine_garbled.txt").write_text("\n".join(lines))

    # Four tanh transconductors and a fifth one
    inputs = np.linspace(-0.4, 0.4, 161)
    scales = [(0.40, 0.50), (0.42, 0.46), (0.44, 0.44), (0.50, 0.40), (0.05, 0.05)]
    currents = [np.where(inputs >= 0, 1e-6 * up * np.tanh(inputs / up), 1e-6 * down * np.tanh(inputs / down)) for up, down in scales]
    write("linear_range.txt", inputs, *currents)

    # Outputs of unlike harmonic content and a vg2 ripple, on ngspice's time steps
    times = ngspice_times(TONE_CYCLES / TONE_HZ, 1 / (200 * TONE_HZ), 11)
    phase = 2 * np.pi * TONE_HZ * times
    vg2 = VG2_MIDDLE + VG2_RIPPLE * np.sin(phase + np.radians(40)) + VG2_SECOND * np.sin(2 * phase)
    write_ngspice("harmonics.txt", times, rich_tone(times, I_AMPLITUDE, I_HARMONICS),
                  rich_tone(times, Q_AMPLITUDE, Q_HARMONICS, -(90 - Q_SKEW_DEG)), vg2)

    # Growing, decaying and drifting tones
    times = ngspice_times((ENVELOPE_CYCLES + 0.5) / FREQUENCY, 1 / (100 * FREQUENCY), 13)
    cycles = FREQUENCY * times
    wave = np.sin(2 * np.pi * cycles)
    write_ngspice("envelopes.txt", times, MIDDLE + AMPLITUDE * RATIO ** cycles * wave, MIDDLE + AMPLITUDE * RATIO ** -cycles * wave,
                  MIDDLE + DRIFT * cycles / ENVELOPE_CYCLES + AMPLITUDE * wave)

    # A last line cut before the exponent of its last number
    lines = (HERE / "harmonics.txt").read_text().splitlines()
    (HERE / "sine_cut_exponent.txt").write_text("\n".join(lines[:499]) + "\n" + lines[499][:lines[499].rindex("e")])


if __name__ == "__main__":
    main()
