# ----------------------------------------------------------------------------
# fft.py : in-band SNDR, SNR, THD and tones of a bitstream
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def fail(message):
    sys.exit("fft: " + message)


def read_samples(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        fail(f"{path}: cannot read ({error.strerror})")
    except UnicodeDecodeError:
        fail(f"{path}: not a text file")

    # One value a line, so that a file of time and value columns (ngspice
    # wrdata) is refused instead of being read as one interleaved stream
    values = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        if not NUMBER.fullmatch(text):
            fail(f"{path}:{number}: '{text}' is not one number")
        value = float(text)
        if not math.isfinite(value):
            fail(f"{path}:{number}: '{text}' is not finite")
        values.append(value)
    if not values:
        fail(f"{path}: no samples")

    # A 0/1 bitstream becomes -1/+1. A sampled output holding only 0 and 1
    # would be mapped too, so such a file must be given as -1/+1.
    samples = np.array(values)
    if set(np.unique(samples)) == {0.0, 1.0}:
        samples = 2 * samples - 1
    return samples


# Ratios are taken as differences of logarithms to avoid an overflow when
# a large signal meets a small noise
def decibel(power):
    if power == 0:
        return -math.inf
    return 10 * math.log10(power)


# ============================================================================
# Arguments
# ============================================================================

parser = argparse.ArgumentParser(
    prog="fft.py",
    description="In-band figures of a coherent tone, rectangular or Hann window.",
    epilog="Harmonics 2 and 3 are folded about fs/2 and count as distortion "
           "only in band. When neither falls in band, thd_db prints as "
           "none_in_band.")
parser.error = fail
parser.add_argument("input", help="samples or bits (0/1, -1/+1), one a line, # starts a comment line")
parser.add_argument("--fs",         type=float, required=True, help="sampling rate in Hz")
parser.add_argument("--n",          type=int,   required=True, help="FFT points, at least 2048")
parser.add_argument("--bin",        type=int,   required=True, help="tone bin, coprime with N, under the band edge")
parser.add_argument("--band",       type=float, required=True, help="band edge in Hz, at most fs/2")
parser.add_argument("--skip",       type=int,   default=64,    help="samples dropped after reset (64)")
parser.add_argument("--full-scale", type=float, default=1.0,   help="amplitude of a 0 dBFS sine (1.0)")
parser.add_argument("--window",     choices=["rect", "hann"], default="rect",
                    help="rect (default), or hann with every tone taken as its bin and both neighbours")
options = parser.parse_args()

for name in ("fs", "band", "full_scale"):
    value = getattr(options, name)
    if not math.isfinite(value):
        fail(f"--{name.replace('_', '-')} {value:g} must be finite")

n = options.n
if n < 2048:
    fail(f"--n {n} must be at least 2048")
if not options.fs > 0:
    fail(f"--fs {options.fs:g} must be above 0")
if not 0 < options.band <= options.fs / 2:
    fail(f"--band {options.band:g} must be above 0 and at most fs/2 = {options.fs / 2:g}")

# Forgive a rounding error of a billionth of a bin, so that a band edge that
# falls on a bin in decimal keeps that bin. The ratio is taken first because
# band x N can overflow.
edge = math.floor(options.band / options.fs * n + 1e-9)

# A tone bin sharing a factor with N repeats within N / gcd samples, so the
# record would hold fewer than N distinct phases of the tone
tone = options.bin
if tone < 1:
    fail(f"--bin {tone} must be at least 1")
if math.gcd(tone, n) != 1:
    fail(f"--bin {tone} shares the factor {math.gcd(tone, n)} with --n {n}")
if tone >= edge:
    fail(f"--bin {tone} must be under the band edge bin {edge}")
if options.window == "hann" and tone < 3:
    fail(f"--bin {tone} must be at least 3 with a Hann window, clear of DC")
if options.skip < 0:
    fail(f"--skip {options.skip} must be 0 or above")
if not options.full_scale > 0:
    fail(f"--full-scale {options.full_scale:g} must be above 0")

# ============================================================================
# Bins
# ============================================================================

lobe = 1 if options.window == "hann" else 0


def spread(k):
    return {j for j in range(k - lobe, k + lobe + 1) if 1 <= j <= edge}


harmonics = []
for order in (2, 3):
    k = order * tone % n
    k = min(k, n - k)
    if 1 <= k <= edge:
        harmonics.append(k)

band = range(1, edge + 1)
signal_bins = spread(tone)
distortion_bins = set().union(*[spread(k) for k in harmonics]) - signal_bins
noise_bins = [k for k in band if k not in signal_bins and k not in distortion_bins]
if not noise_bins:
    fail(f"no bin up to the band edge bin {edge} is left for noise")

samples = read_samples(options.input)
if len(samples) < options.skip + n:
    fail(f"{options.input}: {len(samples)} samples, skip + N needs {options.skip + n}")

# ============================================================================
# Spectrum
# ============================================================================

# A rectangular window keeps a coherent tone in one bin. A Hann window
# spreads it over the bin and both neighbours, and the power is scaled by
# the window's energy so that the three bins of a tone sum to A^2 / 2.
record = samples[options.skip:options.skip + n]
if options.window == "hann":
    shape = np.hanning(n + 1)[:n]
else:
    shape = np.ones(n)

# The mean seen through the window is taken out first, because Hann spreads
# DC over bins 0 and 1, and an offset would then read as noise in bin 1. It
# changes bins 0 and 1 only, and a coherent tone on bin 2 or above has no
# such mean. The plain mean would undo the window's cancellation of the step
# at the ends of a bitstream record.
with np.errstate(over="ignore", invalid="ignore"):
    offset = np.sum(record * shape) / np.sum(shape)
    power = 2 * np.abs(np.fft.rfft((record - offset) * shape)) ** 2 / (n * np.sum(shape ** 2))
if not np.all(np.isfinite(power)):
    fail(f"{options.input}: the power overflows, largest sample {np.max(np.abs(record)):g}")

# Only an even N has a bin at fs/2
power[0] /= 2
if n % 2 == 0:
    power[n // 2] /= 2


# A tone is read over its bin and, with Hann, both neighbours
def lobe_power(k, leave=frozenset()):
    return sum(power[j] for j in spread(k) - leave)


signal = lobe_power(tone)
distortion = sum(power[k] for k in distortion_bins)
noise = sum(power[k] for k in noise_bins)
if signal + distortion + noise == 0:
    fail(f"{options.input}: no power in band")

full_scale_db = 20 * math.log10(options.full_scale) - 10 * math.log10(2)
tones = max(lobe_power(k) for k in band)
spurs = max(lobe_power(k, signal_bins) for k in band if k not in signal_bins)

# ============================================================================
# Figures
# ============================================================================

figures = {
    "sndr_db":   decibel(signal) - decibel(noise + distortion),
    "snr_db":    decibel(signal) - decibel(noise),
    "thd_db":    decibel(distortion) - decibel(signal) if harmonics else None,
    "tone_dbfs": decibel(tones) - full_scale_db,
    "spur_dbfs": decibel(spurs) - full_scale_db,
}

# Every figure is checked before the first is printed
for name, value in figures.items():
    if value is not None and not math.isfinite(value):
        fail(f"{options.input}: {name} comes out as {value}")

for name, value in figures.items():
    print(f"{name} = " + ("none_in_band" if value is None else f"{value:.2f}"))
