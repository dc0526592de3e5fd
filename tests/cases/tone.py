# ----------------------------------------------------------------------------
# tone.py : synthetic tones, noise and bitstreams for fft.py
# ----------------------------------------------------------------------------

import argparse

import numpy as np

parser = argparse.ArgumentParser(prog="tone.py")
parser.add_argument("output")
parser.add_argument("--n", type=int, default=2048)
parser.add_argument("--skip", type=int, default=64)
parser.add_argument("--count", type=int, help="samples written, skip + N unless given")
parser.add_argument("--line", nargs=2, type=float, action="append", default=[],
                    metavar=("BIN", "AMPLITUDE"), help="a sine, the bin may be fractional")
parser.add_argument("--offset", type=float, default=0.0)
parser.add_argument("--white", type=float, default=0.0,
                    help="amplitude of a sine on every bin from 1 to N/2 - 1")
parser.add_argument("--seed", type=int, default=1)
parser.add_argument("--reset", type=float, help="value of the skipped samples")
parser.add_argument("--modulate", choices=["pm1", "01"],
                    help="second-order 1-bit modulator output in these levels")
parser.add_argument("--columns", type=int, default=1)
parser.add_argument("--replace", nargs=2, action="append", default=[],
                    metavar=("INDEX", "TEXT"), help="TEXT written as it stands for sample INDEX")
options = parser.parse_args()

# ============================================================================
# Signal
# ============================================================================

n = options.n
count = options.count if options.count is not None else options.skip + n
time = np.arange(count) - options.skip
signal = np.full(count, options.offset)

for k, amplitude in options.line:
    signal += amplitude * np.sin(2 * np.pi * k * time / n)

# White noise as equal sines with seeded phases, so that every bin without
# a line holds exactly white^2 / 2 and the expected figures are closed-form.
if options.white:
    phases = np.random.default_rng(options.seed).uniform(0, 2 * np.pi, n // 2)
    lines = {k for k, amplitude in options.line}
    for k in range(1, n // 2):
        if k not in lines:
            signal += options.white * np.sin(2 * np.pi * k * time / n + phases[k])

# ============================================================================
# Modulator
# ============================================================================

# Delaying integrators with gains of one half, as in the Boser-Wooley loop
if options.modulate:
    first = second = 0.0
    bits = np.empty(count)
    for i, x in enumerate(signal):
        bits[i] = 1.0 if second >= 0 else -1.0
        second += 0.5 * (first - bits[i])
        first += 0.5 * (x - bits[i])
    signal = bits if options.modulate == "pm1" else (bits + 1) / 2

if options.reset is not None:
    signal[:options.skip] = options.reset

# ============================================================================
# Output
# ============================================================================

if options.modulate == "pm1":
    words = [f"{int(v):+d}" for v in signal]
elif options.modulate == "01":
    words = [f"{int(v)}" for v in signal]
else:
    words = [f"{v:.17g}" for v in signal]

for index, text in options.replace:
    words[int(index)] = text

with open(options.output, "w") as handle:
    handle.write("# tone.py output\n")
    for start in range(0, count, options.columns):
        handle.write(" ".join(words[start:start + options.columns]) + "\n")
