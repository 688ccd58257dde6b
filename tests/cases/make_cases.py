"""Synthetic waveform cases"""

# Generated files: sine_quadrature.txt, sine_decay.txt, sine_truncated.txt, sine_garbled.txt,
# linear_range.txt. Run `python3 tests/cases/make_cases.py` from the project root to write them.

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
FREQUENCY = 12.5e3
AMPLITUDE = 0.12
MIDDLE = 0.6
SECOND, THIRD = 0.01, 0.005
SKEW_DEG = 2.0
TAU = 0.4e-3


def uneven_times(cycles, points, seed):
    """Time points with ngspice-like uneven steps."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.3, 1.7, cycles * points)
    times = np.concatenate([[0.0], np.cumsum(steps)])
    return times / times[-1] * cycles / FREQUENCY


def tone(times, phase_deg=0.0):
    phase = 2 * np.pi * FREQUENCY * times + np.radians(phase_deg)
    return MIDDLE + AMPLITUDE * (np.sin(phase) + SECOND * np.sin(2 * phase) + THIRD * np.sin(3 * phase))


def write(name, times, *vectors):
    lines = ["".join(f" {time:.9e} {value:.9e}" for value in values) for time, values in zip(times, zip(*vectors))]
    (HERE / name).write_text("\n".join(lines) + "\n")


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


if __name__ == "__main__":
    main()
