import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from crivo import spice
from crivo.netlist import MIN_LENGTH, MIN_WIDTH
from crivo.spice import SpiceError

CORNER = "tt_27"

# Gate width and length in um. The fit areas run from 0.21 to 20.25 um2 and
# the held-out geometry is one finger of the input pair.
FIT_GEOMETRIES = ((0.42, 0.5), (1.0, 1.0), (2.0, 2.0), (4.5, 4.5))
HELD_OUT = (2.0, 1.0)

PAIRS = 200
FEWEST_PAIRS = 200
FEWEST_AREAS = 4
SEED = 1
CONFIDENCE = 0.95
HELD_OUT_TOLERANCE = 0.15

# Gate sweep in V, magnitude of VGS, at |VDS| equal to the corner's supply.
# The zero crossing of the tangent is stationary at the steepest point, so the
# 5 mV grid moves a threshold by well under 0.01 mV.
SWEEP = (0.0, 2.0, 0.005)

EXTRACTION_METHOD = (
    "Saturation at |VDS| = VDD. Threshold where the tangent to sqrt(Id) at its steepest point crosses zero, "
    "beta = 2 x (steepest slope of sqrt(Id))^2."
)
FIT_METHOD = (
    "Sigma of the pair difference per area with a chi-square interval. Weighted least squares of sigma on "
    "1/sqrt(WL) through the origin, weights from each sigma's chi-square interval taken on the fitted line, "
    "interval widened by the Birge ratio where it exceeds one."
)


class PelgromError(Exception):
    pass


# EXTRACTION


def threshold_and_beta(gate, current):
    """Threshold and current factor of one device from Id against |VGS| in saturation.

    The tangent to sqrt(Id) at its steepest point crosses zero at the
    threshold, and beta is twice its slope squared, so a square law
    Id = beta/2 (VGS - Vth)^2 returns its own Vth and beta.
    """
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    if gate.ndim != 1 or gate.shape != current.shape:
        raise PelgromError(f"gate voltage and current differ in shape: {gate.shape} and {current.shape}")
    if gate.size < 3:
        raise PelgromError(f"a curve of {gate.size} points is too short")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(current))):
        raise PelgromError("curve holds NaN or infinite values")
    if np.any(np.diff(gate) <= 0):
        raise PelgromError("gate voltage does not rise steadily")
    if np.any(current < 0):
        raise PelgromError(f"current of the wrong sign, {current.min():.3g} A")

    root = np.sqrt(current)
    slope = np.gradient(root, gate)
    if slope.max() <= 0:
        raise PelgromError("sqrt(Id) never rises")
    steepest = int(np.argmax(slope))
    if steepest == 0 or steepest == gate.size - 1:
        raise PelgromError(f"steepest point at the end of the sweep, {gate[steepest]:.3f} V")
    tangent = slope[steepest]
    return gate[steepest] - root[steepest] / tangent, 2 * tangent**2


def pair_differences(thresholds, betas):
    """Delta Vth and delta beta over beta of devices 0-1, 2-3 and so on."""
    thresholds = np.asarray(thresholds, dtype=float)
    betas = np.asarray(betas, dtype=float)
    if thresholds.shape != betas.shape or thresholds.ndim != 1:
        raise PelgromError(f"thresholds and betas differ in shape: {thresholds.shape} and {betas.shape}")
    if thresholds.size == 0 or thresholds.size % 2:
        raise PelgromError(f"{thresholds.size} devices do not make whole pairs")
    if not (np.all(np.isfinite(thresholds)) and np.all(np.isfinite(betas))):
        raise PelgromError("thresholds or betas hold NaN or infinite values")
    if np.any(betas <= 0):
        raise PelgromError("beta not positive")
    first, second = betas[0::2], betas[1::2]
    return thresholds[0::2] - thresholds[1::2], (first - second) / ((first + second) / 2)


# STATISTICS


def chi_square_factors(count, confidence=CONFIDENCE):
    """Bounds of the interval of a sample sigma of COUNT values, as multiples of it."""
    # scipy.stats takes a second to import, which every pytest worker would
    # pay at collection, so it comes in only where it is used
    from scipy import stats

    freedom = count - 1
    tail = (1 - confidence) / 2
    return float(np.sqrt(freedom / stats.chi2.ppf(1 - tail, freedom))), float(np.sqrt(freedom / stats.chi2.ppf(tail, freedom)))


def spread(differences, confidence=CONFIDENCE):
    """Sample sigma of pair differences and its chi-square interval."""
    values = np.asarray(differences, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise PelgromError(f"{values.size} pair differences, a sigma needs at least 2")
    if not np.all(np.isfinite(values)):
        raise PelgromError("pair differences hold NaN or infinite values")
    sigma = float(values.std(ddof=1))
    low, high = chi_square_factors(values.size, confidence)
    return sigma, (sigma * low, sigma * high)


def pelgrom_fit(groups, confidence=CONFIDENCE):
    """Fit sigma = A / sqrt(area) to pair differences grouped by gate area.

    GROUPS pairs each area in um2 with its pair differences. The weight of an
    area comes from the relative width of its chi-square interval, which
    depends on the number of pairs alone, taken on the fitted line rather than
    on the sample sigma so that a low sample does not pull the fit down.
    """
    groups = list(groups)
    if len(groups) < 2:
        raise PelgromError(f"{len(groups)} areas, the fit needs at least 2")
    areas = [float(area) for area, _ in groups]
    if not all(np.isfinite(area) and area > 0 for area in areas):
        raise PelgromError(f"areas {areas} are not all positive")
    if len(set(areas)) != len(areas):
        raise PelgromError(f"areas {areas} repeat")

    from scipy import stats

    z = stats.norm.ppf((1 + confidence) / 2)
    rows = []
    weights = []
    for area, differences in sorted(groups, key=lambda group: group[0]):
        sigma, interval = spread(differences, confidence)
        rows.append({"area_um2": float(area), "pairs": len(differences), "sigma": sigma, "ci95": list(interval)})
        low, high = chi_square_factors(len(differences), confidence)
        weights.append((2 * z / (high - low)) ** 2)

    weights = np.array(weights)
    scaled = np.array([row["sigma"] * np.sqrt(row["area_um2"]) for row in rows])
    coefficient = float(np.sum(weights * scaled) / np.sum(weights))
    if coefficient <= 0:
        raise PelgromError("no spread in any area, mismatch may be switched off")
    uncertainty = coefficient / np.sqrt(np.sum(weights))
    birge = float(np.sqrt(np.sum(weights * (scaled - coefficient) ** 2) / coefficient**2 / (len(rows) - 1)))
    uncertainty *= max(1.0, birge)
    return {
        "coefficient": coefficient,
        "ci95": [coefficient - z * uncertainty, coefficient + z * uncertainty],
        "birge_ratio": birge,
        "areas": rows,
    }


def held_out(fit, area, differences, tolerance=HELD_OUT_TOLERANCE):
    """Sigma predicted by a fit at an area outside it against the sigma measured there."""
    predicted = fit["coefficient"] / np.sqrt(area)
    measured, interval = spread(differences)
    error = predicted / measured - 1
    return {
        "area_um2": float(area),
        "predicted": float(predicted),
        "measured": measured,
        "measured_ci95": list(interval),
        "error": float(error),
        "within": bool(abs(error) <= tolerance),
    }


# PLAN


def check_geometry(width, length):
    if width < MIN_WIDTH:
        raise PelgromError(f"width {width} um is under {MIN_WIDTH} um")
    if length < MIN_LENGTH:
        raise PelgromError(f"length {length} um is under {MIN_LENGTH} um, outside the 5 V bins")


def check_plan(geometries, held_out_geometry, pairs):
    if pairs < FEWEST_PAIRS:
        raise PelgromError(f"{pairs} pairs per area, at least {FEWEST_PAIRS} are needed")
    for width, length in [*geometries, held_out_geometry]:
        check_geometry(width, length)
    areas = {round(width * length, 6) for width, length in geometries}
    if len(areas) < FEWEST_AREAS:
        raise PelgromError(f"{len(areas)} distinct areas, at least {FEWEST_AREAS} are needed")
    if tuple(held_out_geometry) in {tuple(geometry) for geometry in geometries}:
        raise PelgromError(f"held-out geometry {held_out_geometry} is among the fit geometries")


# NGSPICE


def deck(device, corner, width, length, pairs, seed, raw):
    sign = spice.polarity(device)
    start, stop, step = SWEEP

    # Source and bulk at ground, drain and gate negative for the pfet, so
    # that one sweep serves both types. The _mm library section switches
    # mismatch on. The seed goes in as an option because the parser draws
    # every AGAUSS before the control block could set rndseed.
    lines = [
        f"* pelgrom {device} w {width} l {length}",
        f".option seed={seed}",
        *spice.library_section(f"{corner['process']}_mm"),
        f".temp {corner['temp']}",
        f"Vd d 0 {sign * corner['vdd']}",
        "Vg g 0 0",
    ]
    for index in range(2 * pairs):
        lines.append(f"X{index} d g s{index} 0 sky130_fd_pr__{device} w={width} l={length}")
        lines.append(f"Vs{index} s{index} 0 0")
    vectors = " ".join(f"i(vs{index})" for index in range(2 * pairs))
    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"dc vg {sign * start} {sign * stop} {sign * step}",
        f"write {raw} v(g) {vectors}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def curves(path, device, count):
    """Gate voltage magnitude and the current of each device from a raw file."""
    vectors = spice.read_raw(path)
    names = ["v(g)"] + [f"i(vs{index})" for index in range(count)]
    missing = [name for name in names if name not in vectors]
    if missing:
        raise PelgromError(f"{path}: no vector {missing[0]}")

    # ngspice counts current into the positive node of the source
    sign = spice.polarity(device)
    gate = sign * vectors["v(g)"]
    currents = np.array([sign * vectors[name] for name in names[1:]])
    return gate, currents


def monte_carlo(device, corner, geometry, pairs, seed, work):
    width, length = geometry
    name = f"{device}_w{width}_l{length}"
    raw = f"{name}.raw"
    spice.run(deck(device, corner, width, length, pairs, seed, raw), work, name)
    gate, currents = curves(Path(work) / raw, device, 2 * pairs)
    extracted = []
    for index, current in enumerate(currents):
        try:
            extracted.append(threshold_and_beta(gate, current))
        except PelgromError as error:
            raise PelgromError(f"{name} device {index}: {error}") from None
    thresholds, betas = np.array(extracted).T
    delta_threshold, delta_beta = pair_differences(thresholds, betas)
    return {
        "w_um": width,
        "l_um": length,
        "area_um2": width * length,
        "seed": seed,
        "vth_v": float(thresholds.mean()),
        "beta_a_per_v2": float(betas.mean()),
        "delta_vth_mv": 1e3 * delta_threshold,
        "delta_beta_pct": 1e2 * delta_beta,
        "correlation": float(np.corrcoef(delta_threshold, delta_beta)[0, 1]),
    }


def characterise(devices, geometries=FIT_GEOMETRIES, held_out_geometry=HELD_OUT, pairs=PAIRS, seed=SEED,
                 work=Path("build/pelgrom"), corner_name=CORNER, jobs=2):
    if not devices:
        raise PelgromError("no device to characterise")
    for device in devices:
        spice.check_device(device)
    if jobs < 1:
        raise PelgromError(f"{jobs} jobs, at least 1 is needed")
    check_plan(geometries, held_out_geometry, pairs)
    corner = spice.load_corner(corner_name)

    # Every deck draws from its own seed, since one seed would give every
    # area the same normal draws scaled by its size
    runs = [(device, geometry) for device in devices for geometry in [*geometries, held_out_geometry]]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(monte_carlo, device, corner, geometry, pairs, seed + index, work) for index, (device, geometry) in enumerate(runs)]
        results = [future.result() for future in futures]

    table = {}
    for device in devices:
        mine = [result for (name, _), result in zip(runs, results) if name == device]
        table[device] = summarise(mine[:-1], mine[-1], pairs, corner)
    return table


def summarise(fits, check, pairs, corner):
    threshold = pelgrom_fit([(result["area_um2"], result["delta_vth_mv"]) for result in fits])
    beta = pelgrom_fit([(result["area_um2"], result["delta_beta_pct"]) for result in fits])
    prediction = held_out(threshold, check["area_um2"], check["delta_vth_mv"])
    geometries = []
    ordered = sorted(fits, key=lambda result: result["area_um2"])
    for result, row_threshold, row_beta in zip(ordered, threshold["areas"], beta["areas"]):
        geometries.append({
            "w_um": result["w_um"],
            "l_um": result["l_um"],
            "area_um2": result["area_um2"],
            "seed": result["seed"],
            "vth_v": result["vth_v"],
            "beta_a_per_v2": result["beta_a_per_v2"],
            "sigma_dvth_mv": row_threshold["sigma"],
            "sigma_dvth_ci95": row_threshold["ci95"],
            "sigma_dbeta_pct": row_beta["sigma"],
            "sigma_dbeta_ci95": row_beta["ci95"],
            "correlation_dvth_dbeta": result["correlation"],
        })
    return {
        "avt_mv_um": threshold["coefficient"],
        "avt_ci95": threshold["ci95"],
        "avt_birge_ratio": threshold["birge_ratio"],
        "abeta_pct_um": beta["coefficient"],
        "abeta_ci95": beta["ci95"],
        "abeta_birge_ratio": beta["birge_ratio"],
        "areas_um2": [row["area_um2"] for row in geometries],
        "pairs_per_area": pairs,
        "corner": corner["process"],
        "temperature_c": corner["temp"],
        "vds_v": corner["vdd"],
        "geometries": geometries,
        "held_out": {
            "w_um": check["w_um"],
            "l_um": check["l_um"],
            "area_um2": check["area_um2"],
            "seed": check["seed"],
            "vth_v": check["vth_v"],
            "predicted_sigma_dvth_mv": prediction["predicted"],
            "measured_sigma_dvth_mv": prediction["measured"],
            "measured_ci95": prediction["measured_ci95"],
            "error": prediction["error"],
            "tolerance": HELD_OUT_TOLERANCE,
        },
    }


def rounded(value):
    """Floats to six significant digits, to keep rounding noise out of the table."""
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, list):
        return [rounded(item) for item in value]
    if isinstance(value, float):
        return float(f"{value:.6g}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crivo.pelgrom", description="Pelgrom coefficients of the 5 V devices from pair Monte Carlo")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--device", action="append", help="nfet_g5v0d10v5 or pfet_g5v0d10v5, both by default")
    parser.add_argument("--work", type=Path, default=Path("build/pelgrom"))
    parser.add_argument("--pairs", type=int, default=PAIRS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        table = characterise(args.device or list(spice.DEVICES), pairs=args.pairs, seed=args.seed, work=args.work, jobs=args.jobs)
    except (PelgromError, SpiceError) as error:
        print(f"pelgrom: {error}", file=sys.stderr)
        return 1
    document = rounded({"extraction": EXTRACTION_METHOD, "fit": FIT_METHOD, **table})
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(json.dumps(document, indent=2) + "\n")
    for device, row in table.items():
        check = row["held_out"]
        print(
            f"{device}: A_VT {row['avt_mv_um']:.3f} mV um [{row['avt_ci95'][0]:.3f}, {row['avt_ci95'][1]:.3f}], "
            f"A_beta {row['abeta_pct_um']:.4f} %um [{row['abeta_ci95'][0]:.4f}, {row['abeta_ci95'][1]:.4f}], "
            f"held-out {check['w_um']} x {check['l_um']} um error {100 * check['error']:+.1f} %"
        )
    return 0


if __name__ == "__main__":
    sys.exit(main())
