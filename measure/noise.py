# ----------------------------------------------------------------------------
# noise.py    output noise referred to the sensed voltage
# ----------------------------------------------------------------------------

import bisect
import math
import os
import re
import sys

import numpy as np

from measure.wrdata import DataError, columns, format_figures, read

# Sensed volts per output volt (the gain is 1/2)
SENSED_PER_OUT = 2.0

SPOTS_HZ = [("1k", 1e3), ("10k", 1e4), ("100k", 1e5), ("1meg", 1e6)]
BAND_HZ = (10.0, 10e6)
COPIES = ("low", "high")

# The kit's rppd is an OSDI r3_cmc device (N) inside the network instance Xnet
NETWORK = re.compile(r"^n\..*\.xnet\.")

# Own integral against ngspice's onoise_total, and generators against the total
INTEGRAL_TOLERANCE = 0.01
SUM_TOLERANCE = 1e-3


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def check_sweep(frequency, density):
    if len(frequency) < 2:
        raise DataError("too few frequency points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise DataError("frequency must be positive and rising")
    if np.any(density <= 0):
        raise DataError("noise density must be positive")


def density_at(frequency, density, spot):
    """Density at spot, interpolated on log-log axes."""
    check_sweep(frequency, density)
    if not frequency[0] * (1 - 1e-9) <= spot <= frequency[-1] * (1 + 1e-9):
        raise DataError(f"{spot:g} Hz lies outside the sweep "
                        f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    return math.exp(np.interp(math.log(spot), np.log(frequency), np.log(density)))


def integrated_power(frequency, density, low, high):
    """Integral of density squared from low to high, power law in each segment."""
    check_sweep(frequency, density)
    if not low < high:
        raise DataError("band must run from low to high")
    inside = (frequency > low) & (frequency < high)
    edges = np.concatenate(([low], frequency[inside], [high]))
    power = np.array([density_at(frequency, density, f) for f in edges]) ** 2

    total = 0.0
    for f1, f2, p1, p2 in zip(edges[:-1], edges[1:], power[:-1], power[1:]):
        ratio = f2 / f1
        exponent = math.log(p2 / p1) / math.log(ratio) + 1
        if abs(exponent) < 1e-9:
            total += p1 * f1 * math.log(ratio)
        else:
            total += p1 * f1 * (ratio ** exponent - 1) / exponent
    return total


# ----------------------------------------------------------------------------
# Contributions
# ----------------------------------------------------------------------------

def read_sources(path):
    """Every 'name = value' line that ngspice printed from the integrated plot."""
    try:
        with open(path) as handle:
            lines = [line.rstrip("\n") for line in handle if line.strip()]
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise DataError(f"{path} is empty")

    entries = []
    for number, line in enumerate(lines, start=1):
        name, equals, text = line.rpartition(" = ")
        name = name.strip()
        if not equals or not name:
            raise DataError(f"{path} line {number} is not 'name = value'")
        try:
            value = float(text)
        except ValueError:
            raise DataError(f"{path} line {number} holds a non-number") from None
        if not math.isfinite(value):
            raise DataError(f"{path} line {number} holds NaN or inf")
        entries.append((name, value))
    return entries


def contributions(entries):
    """Return (onoise_total, [(device, generator power)])."""
    totals = [value for name, value in entries if name == "onoise_total"]
    if len(totals) != 1:
        raise DataError(f"found onoise_total {len(totals)} times, expected once")
    prefix = "onoise_total_"
    parts = [(name[len(prefix):], value) for name, value in entries
             if name.startswith(prefix)]
    if not parts:
        raise DataError("no per-device contributions (noise needs its last argument)")

    # A device has its own entry plus one per generator (NAME_thermal). Only
    # the generators are summed: the OSDI devices' own entries do not match
    # the sum of their generators.
    names = sorted({name for name, _ in parts})
    devices = set()
    for name in names:
        following = bisect.bisect_left(names, name + "_")
        if following < len(names) and names[following].startswith(name + "_"):
            devices.add(name)

    generators = []
    for name, value in parts:
        if name in devices:
            continue
        owners = [name[:index] for index, character in enumerate(name)
                  if character == "_" and name[:index] in devices]
        owner = owners[-1] if owners else name
        generators.append((owner, value ** 2))
    return totals[0], generators


def network_share(entries):
    """Return (onoise_total, share of its power, noisy network devices)."""
    total, generators = contributions(entries)
    if total <= 0:
        raise DataError("onoise_total is not positive")
    summed = sum(power for _, power in generators)
    if abs(summed / total ** 2 - 1) > SUM_TOLERANCE:
        raise DataError(f"contributions add up to {math.sqrt(summed):.6g} V, "
                        f"not onoise_total {total:.6g} V")

    network = [(device, power) for device, power in generators
               if NETWORK.match(device)]
    if not network:
        raise DataError("no network device among the contributions")
    power = sum(power for _, power in network)
    if power <= 0:
        raise DataError("the network devices make no noise")
    noisy = {device for device, power in network if power > 0}
    return total, power / total ** 2, len(noisy)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def copy_figures(spectrum, entries):
    frequency, density = columns(spectrum, "frequency", "onoise_spectrum")
    total, share, units = network_share(entries)

    rms = math.sqrt(integrated_power(frequency, density, *BAND_HZ))
    if abs(rms / total - 1) > INTEGRAL_TOLERANCE:
        raise DataError(f"integral {rms:.6g} V differs from onoise_total "
                        f"{total:.6g} V, so the sweep is not the band")

    figures = {f"noise_{label}_nv": SENSED_PER_OUT * density_at(frequency, density, spot) * 1e9
               for label, spot in SPOTS_HZ}
    figures["noise_rms_uv"] = SENSED_PER_OUT * rms * 1e6
    figures["network_noise_share_pct"] = 100 * share
    figures["network_units"] = units
    return figures


def worst(copies):
    """Larger noise, smaller network share and count, of all copies."""
    names = list(copies[0])
    result = []
    for name in names:
        values = [figures[name] for figures in copies]
        pick = min if name.startswith("network_") else max
        result.append((name, pick(values)))
    return result


def measure(folder):
    copies = []
    for copy in COPIES:
        spectrum = read(os.path.join(folder, f"noise_{copy}.txt"))
        entries = read_sources(os.path.join(folder, f"noise_{copy}_sources.txt"))
        try:
            copies.append(copy_figures(spectrum, entries))
        except DataError as error:
            raise DataError(f"copy {copy}: {error}") from None
    return worst(copies) + [("band_low_hz", BAND_HZ[0]), ("band_high_mhz", BAND_HZ[1] / 1e6)]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    try:
        if len(args) > 1:
            raise DataError("usage: python3 -m measure.noise [FOLDER]")
        if args:
            folder = args[0]
        elif os.environ.get("SIGNOFF_DIR"):
            folder = os.environ["SIGNOFF_DIR"]
        else:
            raise DataError("no FOLDER given and SIGNOFF_DIR is not set")
        lines = format_figures(measure(folder))
    except ValueError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
