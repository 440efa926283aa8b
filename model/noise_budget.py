#!/usr/bin/env python3
# ============================================================================
# noise_budget.py   random jitter estimate from ISF and device noise
# ============================================================================
# Usage: python3 model/noise_budget.py FOLDER
# Every spectrum is of the excess time x(t) of the output edges, in s^2/Hz.

import cmath
import math
import sys

F_LOW = 10e3
F_HIGH = 125e6
POINTS_PER_DECADE = 40
PHASE_GRID = 400
SOURCES = ("ring_white", "ring_flicker", "supply", "detector")


class BudgetError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input files
# ----------------------------------------------------------------------------

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BudgetError(f"{where}: \"{text}\" is not a number")
    if not math.isfinite(value):
        raise BudgetError(f"{where}: {text} is not finite")
    return value


def read_csv(folder, name, keys, columns, rows_needed=True):
    path = f"{folder}/{name}"
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BudgetError(f"cannot read {name}: {error.strerror}")
    meta, rows, header = {}, [], None
    for index, line in enumerate(lines, 1):
        where = f"{name} line {index}"
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            if "=" in text:
                key, value = text[1:].split("=", 1)
                meta[key.strip()] = value.strip()
            continue
        fields = [field.strip() for field in text.split(",")]
        if header is None and fields == list(columns):
            header = fields
            continue
        if header is None or len(fields) != len(columns):
            raise BudgetError(f"{where}: unparsed line \"{text}\"")
        rows.append([number(field, where) for field in fields])
    for key in keys:
        if key not in meta:
            raise BudgetError(f"{name}: metadata \"{key}\" is missing")
    if rows_needed and not rows:
        raise BudgetError(f"{name}: no data rows under the header {','.join(columns)}")
    return meta, rows


def meta_number(meta, key, name, positive=True):
    value = number(meta[key], f"{name} {key}")
    if positive and value <= 0:
        raise BudgetError(f"{name}: {key} = {value} must be positive")
    return value


def psd(value, where):
    if value < 0:
        raise BudgetError(f"{where}: negative PSD {value}")
    return value


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

def spectrum_at(points, f, name):
    """PSD at f from (freq, psd) points, log-log between neighbours."""
    points = sorted(points)
    if f < points[0][0] * (1 - 1e-9) or f > points[-1][0] * (1 + 1e-9):
        raise BudgetError(f"{name}: spectrum {points[0][0]:.3g} to {points[-1][0]:.3g} Hz "
                          f"does not reach {f:.3g} Hz")
    for (f0, s0), (f1, s1) in zip(points, points[1:]):
        if f <= f1:
            t = math.log(f / f0) / math.log(f1 / f0) if f1 > f0 else 0.0
            if s0 > 0 and s1 > 0:
                return math.exp(math.log(s0) + t * math.log(s1 / s0))
            return s0 + t * (s1 - s0)
    return points[-1][1]


def periodic(phases, values, phase):
    """Linear interpolation over one cycle that wraps from 1 to 0."""
    count = len(phases)
    for i in range(count):
        p0, p1 = phases[i], phases[(i + 1) % count] + (1.0 if i == count - 1 else 0.0)
        q = phase + (1.0 if phase < phases[0] else 0.0)
        if p0 <= q <= p1:
            t = (q - p0) / (p1 - p0)
            return values[i] + t * (values[(i + 1) % count] - values[i])
    raise BudgetError(f"phase {phase} outside the cycle")


# ----------------------------------------------------------------------------
# Loop transfer at N = 24
# ----------------------------------------------------------------------------
# The loop has no static phase error, so the step is taken to reach 1 right
# after its last sample. Without that, a few parts in a thousand of
# numerical error at the end would leave the oscillator's 1/f^3 noise
# unsuppressed below 100 kHz.

def loop_transfer(step, fref, frequencies):
    impulse = [b - a for a, b in zip([0.0] + step, step + [1.0])]
    return [sum(g * cmath.exp(-2j * math.pi * f * k / fref) for k, g in enumerate(impulse))
            for f in frequencies]


# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------

def budget(folder):
    isf_meta, isf_rows = read_csv(folder, "isf.csv", ("node", "period_s", "stages", "charge_c"),
                                  ("phase", "isf_s_per_c"))
    _, ring_rows = read_csv(folder, "ring_noise.csv", (), ("phase", "freq_hz", "s_i_a2_per_hz"))
    supply_meta, supply_rows = read_csv(folder, "supply_noise.csv", ("gs_per_v",),
                                        ("freq_hz", "s_v_v2_per_hz"))
    detector_meta, _ = read_csv(folder, "detector_noise.csv", ("sigma_t_s", "kpd_v_per_s"), (), False)
    osc_meta, _ = read_csv(folder, "oscillator.csv", ("f0_hz", "ring_power_w", "band", "vc_v", "corner"),
                           (), False)
    loop_meta, loop_rows = read_csv(folder, "loop_step.csv", ("fref_hz", "ratio"), ("k", "step"))

    f0 = meta_number(osc_meta, "f0_hz", "oscillator.csv")
    power = meta_number(osc_meta, "ring_power_w", "oscillator.csv")
    stages = meta_number(isf_meta, "stages", "isf.csv")
    period = meta_number(isf_meta, "period_s", "isf.csv")
    meta_number(isf_meta, "charge_c", "isf.csv", positive=False)
    gs = meta_number(supply_meta, "gs_per_v", "supply_noise.csv", positive=False)
    sigma_t = meta_number(detector_meta, "sigma_t_s", "detector_noise.csv", positive=False)
    meta_number(detector_meta, "kpd_v_per_s", "detector_noise.csv", positive=False)
    fref = meta_number(loop_meta, "fref_hz", "loop_step.csv")
    ratio = meta_number(loop_meta, "ratio", "loop_step.csv")
    if sigma_t < 0:
        raise BudgetError(f"detector_noise.csv: sigma_t_s = {sigma_t} is negative")
    if abs(period * f0 - 1.0) > 0.05:
        raise BudgetError(f"isf.csv period {period:.4g} s and f0 {f0:.4g} Hz differ by over 5 %")
    if abs(ratio * fref / f0 - 1.0) > 0.05:
        raise BudgetError(f"N * fref = {ratio * fref:.4g} Hz is not f0 = {f0:.4g} Hz")
    parts = {key[5:]: number(value, f"detector_noise.csv {key}")
             for key, value in detector_meta.items() if key.startswith("part_")}
    if not parts or abs(sum(v * v for v in parts.values()) - sigma_t ** 2) > 0.01 * sigma_t ** 2 + 1e-40:
        raise BudgetError("detector_noise.csv: the part_* lines do not add up to sigma_t_s")

    # Impulse sensitivity, sorted over one cycle
    isf_rows.sort()
    if len(isf_rows) < 20:
        raise BudgetError(f"isf.csv holds {len(isf_rows)} kicks, fewer than 20")
    if any(not 0 <= p < 1 for p, _ in isf_rows):
        raise BudgetError("isf.csv: a phase lies outside [0, 1)")
    isf_phases = [p for p, _ in isf_rows]
    if len(set(isf_phases)) < len(isf_phases):
        raise BudgetError("isf.csv holds one phase twice")
    isf_values = [v for _, v in isf_rows]

    # Device noise per bias point, on the budget's grid
    decades = math.log10(F_HIGH / F_LOW)
    count = int(round(decades * POINTS_PER_DECADE)) + 1
    freqs = [F_LOW * 10 ** (decades * i / (count - 1)) for i in range(count)]
    spectra = {}
    for phase, f, s in ring_rows:
        if not 0 <= phase < 1:
            raise BudgetError(f"ring_noise.csv: phase {phase} lies outside [0, 1)")
        spectra.setdefault(phase, []).append((f, psd(s, "ring_noise.csv")))
    if len(spectra) < 8:
        raise BudgetError(f"ring_noise.csv holds {len(spectra)} phases, fewer than 8")
    noise_phases = sorted(spectra)
    floor = [min(s for _, s in spectra[p]) for p in noise_phases]
    on_grid = [[spectrum_at(spectra[p], f, "ring_noise.csv") for f in freqs] for p in noise_phases]
    supply = [spectrum_at([(f, psd(s, "supply_noise.csv")) for f, s in supply_rows], f,
                          "supply_noise.csv") for f in freqs]

    # Ring: white and flicker into dx/dt
    # White noise enters through the mean of ISF^2 * S_i over the cycle.
    # Flicker enters through the mean of ISF * sqrt(S_i), taken apart for
    # the phases of positive and of negative ISF, because those are the
    # falling and the rising transitions, driven by different devices whose
    # flicker is not correlated. The white floor of a phase is its lowest S_i.
    grid = [(i + 0.5) / PHASE_GRID for i in range(PHASE_GRID)]
    isf = [periodic(isf_phases, isf_values, p) for p in grid]
    white_floor = [periodic(noise_phases, floor, p) for p in grid]
    white = stages * sum(g * g * s for g, s in zip(isf, white_floor)) / PHASE_GRID
    flicker = []
    for j in range(len(freqs)):
        excess = [periodic(noise_phases, [row[j] - w for row, w in zip(on_grid, floor)], p) for p in grid]
        rise = sum(min(g, 0.0) * math.sqrt(max(e, 0.0)) for g, e in zip(isf, excess)) / PHASE_GRID
        fall = sum(max(g, 0.0) * math.sqrt(max(e, 0.0)) for g, e in zip(isf, excess)) / PHASE_GRID
        flicker.append(stages * (rise * rise + fall * fall))

    # Excess-time spectra, free-running and through the loop
    step = [s for _, s in sorted(loop_rows)]
    if abs(step[-1] - 1.0) > 0.05:
        raise BudgetError(f"loop_step.csv settles at {step[-1]:.3f}, not 1")
    transfer = loop_transfer(step, fref, freqs)
    free, shaped = {}, {}
    for name in SOURCES:
        free[name], shaped[name] = [], []
    for f, flick, sv, h in zip(freqs, flicker, supply, transfer):
        w2 = (2 * math.pi * f) ** 2
        oscillator = abs(1 - h) ** 2
        for name, sx, through in (("ring_white", white / w2, oscillator),
                                  ("ring_flicker", flick / w2, oscillator),
                                  ("supply", gs * gs * sv / w2, oscillator),
                                  ("detector", 2 * sigma_t ** 2 / fref, abs(h) ** 2)):
            free[name].append(sx)
            shaped[name].append(sx * through)

    # Integration in log f
    def integral(values):
        return sum(0.5 * (a * fa + b * fb) * math.log(fb / fa)
                   for a, b, fa, fb in zip(values, values[1:], freqs, freqs[1:]))

    variance = {name: integral(shaped[name]) for name in SOURCES}
    total = sum(variance.values())
    if not total > 0:
        raise BudgetError("every source integrates to zero")

    def dbc(sx):
        return 10 * math.log10(max((2 * math.pi * f0) ** 2 * sx / 2, 1e-30))

    ring_free = [a + b + c for a, b, c in zip(free["ring_white"], free["ring_flicker"], free["supply"])]
    l_1mhz = dbc(spectrum_at(list(zip(freqs, ring_free)), 1e6, "free-running ring"))
    fom = l_1mhz - 20 * math.log10(f0 / 1e6) + 10 * math.log10(power / 1e-3)

    # Report
    print(f"noise budget (model estimate): band {osc_meta['band']}, VC {osc_meta['vc_v']} V, "
          f"f0 {f0 / 1e9:.4f} GHz, corner {osc_meta['corner']}, N = {ratio:g}")
    print(f"loop step ends at {step[-1]:.4f} after {len(step)} reference cycles")
    print(f"jitter_rms_ps = {1e12 * math.sqrt(total):.4f}")
    for name in SOURCES:
        print(f"jitter_{name}_ps = {1e12 * math.sqrt(variance[name]):.4f}")
        print(f"share_{name}_pct = {100 * variance[name] / total:.2f}")
    for part, sigma in sorted(parts.items()):
        share = sigma * sigma / sigma_t ** 2 if sigma_t > 0 else 0.0
        print(f"jitter_detector_{part}_ps = {1e12 * math.sqrt(variance['detector'] * share):.4f}")
    print(f"l_1mhz_dbc_hz = {l_1mhz:.2f}")
    print(f"fom_dbc_hz = {fom:.2f}")

    with open(f"{folder}/budget.csv", "w") as out:
        out.write("# budget.csv   phase noise by source, generated by model/noise_budget.py\n")
        out.write(f"# corner = {osc_meta['corner']}\n# f0_hz = {f0:.6g}\n# estimate = model\n")
        out.write("freq_hz," + ",".join(f"l_{name}_dbc_hz" for name in SOURCES)
                  + ",l_total_dbc_hz,l_free_ring_dbc_hz\n")
        for i, f in enumerate(freqs):
            row = [dbc(shaped[name][i]) for name in SOURCES]
            row += [dbc(sum(shaped[name][i] for name in SOURCES)), dbc(ring_free[i])]
            out.write(f"{f:.6g}," + ",".join(f"{value:.3f}" for value in row) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 model/noise_budget.py FOLDER")
    try:
        budget(sys.argv[1])
    except BudgetError as error:
        sys.exit(f"noise_budget: {error}")
