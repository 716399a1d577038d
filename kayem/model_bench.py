import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kayem import lane, model, noise, spice, training

ROOT = spice.ROOT
CASES = ROOT / "tests" / "cases" / "training"
EXPECTS = ("trained", "time_out")
PIN_KEYS = {"skew_ps": True, "vref_offset_mv": True, "expect": True, "pole_ghz": False}
CASE_KEYS = {"name": True, "pin": True, "seed": False}
CASE_WORKERS = 2
# A pin that trains on an eye the exhaustive search finds closed gets the largest errors there
# are, half a turn and the DAC's whole range.
CLOSED_PHASE_STEPS = 64.0
CLOSED_THRESHOLD_STEPS = 32.0


# CASES

def load_case(path):
    """A training case: eight pins with skew, Vref offset and the expected result."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    _check_keys(table, CASE_KEYS, path)
    if not isinstance(table["name"], str) or not table["name"]:
        raise ValueError(f"{path}: name must be a word")
    pins = table["pin"]
    if not isinstance(pins, list) or len(pins) != training.PINS:
        raise ValueError(f"{path}: {training.PINS} [[pin]] tables are needed")
    case = {"name": table["name"], "path": str(path), "seed": table.get("seed", 1), "pins": []}
    if not isinstance(case["seed"], int) or case["seed"] < 0:
        raise ValueError(f"{path}: seed must be a whole number")
    for index, pin in enumerate(pins):
        where = f"{path}: pin {index}"
        _check_keys(pin, PIN_KEYS, where)
        spec = {}
        for key in ("skew_ps", "vref_offset_mv", "pole_ghz"):
            if key in pin:
                if isinstance(pin[key], bool) or not isinstance(pin[key], (int, float)) or not np.isfinite(pin[key]):
                    raise ValueError(f"{where}: {key} must be a number")
                spec[key] = float(pin[key])
        if abs(spec["skew_ps"]) > model.UI_PS:
            raise ValueError(f"{where}: skew_ps must lie within one UI")
        if "pole_ghz" in spec and not spec["pole_ghz"] > 0:
            raise ValueError(f"{where}: pole_ghz must be positive")
        if pin["expect"] not in EXPECTS:
            raise ValueError(f"{where}: expect must be one of {', '.join(EXPECTS)}")
        spec["expect"] = pin["expect"]
        case["pins"].append(spec)
    return case


def _check_keys(table, keys, where):
    if not isinstance(table, dict):
        raise ValueError(f"{where}: not a table")
    missing = [key for key, needed in keys.items() if needed and key not in table]
    unknown = [key for key in table if key not in keys]
    if missing or unknown:
        raise ValueError(f"{where}: missing {missing or 'nothing'}, unknown {unknown or 'nothing'}")


def load_cases(folder):
    paths = sorted(Path(folder).glob("*.toml"))
    if not paths:
        raise ValueError(f"{folder} holds no training case")
    return [load_case(path) for path in paths]


# JUDGING

def judge(case, result, figures, transfer=None):
    """Each pin's trained and exhaustive centres and the errors between them, in steps."""
    params = model.check_params(figures)
    step_mv = model.threshold_step_mv(params)
    rows = []
    for index, (spec, found) in enumerate(zip(case["pins"], result["pins"])):
        pin = model.Pin(params, result["pull_up"], skew_ps=spec["skew_ps"], vref_offset_mv=spec["vref_offset_mv"],
                        pole_ghz=spec.get("pole_ghz"), transfer=transfer)
        centre = model.exhaustive_centre(pin)
        outcome = "time_out" if found["time_out"] else "trained"
        row = {"pin": index, "skew_ps": spec["skew_ps"], "vref_offset_mv": spec["vref_offset_mv"],
               "expect": spec["expect"], "outcome": outcome, "miss": outcome != spec["expect"],
               "open": centre["open"], "exhaustive_phase": centre["phase_code"],
               "exhaustive_level_mv": centre["level_mv"], "phase": None, "level_mv": None,
               "phase_steps": None, "threshold_steps": None}
        if outcome == "trained":
            row["phase"] = found["data_phase"]
            row["level_mv"] = float(pin.data_threshold_mv(found["vref_code"]))
            if centre["open"]:
                error = model.centre_error(centre, row["phase"], row["level_mv"], step_mv)
                row.update(exhaustive_phase=error["phase_code"], exhaustive_level_mv=error["level_mv"],
                           phase_steps=error["phase_steps"], threshold_steps=error["threshold_steps"])
            else:
                row.update(phase_steps=CLOSED_PHASE_STEPS, threshold_steps=CLOSED_THRESHOLD_STEPS)
        rows.append(row)
    return rows


def worst(rows, key):
    """The largest error over the trained pins, or None when none trained."""
    values = [row[key] for row in rows if row[key] is not None]
    return max(values) if values else None


# REPORT

def describe(case, result, rows):
    lines = [f"case {case['name']} ({Path(case['path']).name}): seed {case['seed']}, noise "
             f"{result['noise_mv_rms']:g} mV rms, jitter {result['jitter_ps_rms']:g} ps rms, ZQ "
             f"{result['pull_up']}/{result['pull_down']} against {result['rzq_ohm']:g} ohm with a "
             f"{result['zq_offset_mv']:g} mV comparator offset, {result['word_clocks']} word clocks",
             "  pin   skew  offset  expect    result    phase: trained  exhaustive  error   "
             "threshold (mV): trained  exhaustive  error (steps)"]
    for row in rows:
        def number(value, form):
            return "-" if value is None else format(value, form)
        lines.append(
            f"  {row['pin']:3d} {row['skew_ps']:6.1f} {row['vref_offset_mv']:7.1f}  {row['expect']:9s} "
            f"{row['outcome']:9s} {number(row['phase'], 'd'):>14s} {number(row['exhaustive_phase'], '.1f'):>11s} "
            f"{number(row['phase_steps'], '.1f'):>6s}   {number(row['level_mv'], '.1f'):>22s} "
            f"{number(row['exhaustive_level_mv'], '.1f'):>11s} {number(row['threshold_steps'], '.2f'):>6s}"
            + ("  MISS" if row["miss"] else ""))
    return "\n".join(lines)


# BATHTUB
BER_FLOOR = 1e-30


def bathtub_pin(cases, results):
    """The first pin that trained, in case order and then pin order, or None if none did."""
    for case, result in zip(cases, results):
        for index, found in enumerate(result["pins"]):
            if not found["time_out"]:
                return case, result, index
    return None


def plot_bathtub(path, params, case, result, corner, transfer=None, pin_index=0):
    """The error-rate estimate of a case's pin against its data phase, at its trained Vref code,
    with the phase given from the trained code in ps."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spec, found = case["pins"][pin_index], result["pins"][pin_index]
    if found["time_out"]:
        raise ValueError(f"case {case['name']}: pin {pin_index} timed out, so it has no trained codes")
    pin = model.Pin(params, result["pull_up"], skew_ps=spec["skew_ps"], vref_offset_mv=spec["vref_offset_mv"],
                    pole_ghz=spec.get("pole_ghz"), transfer=transfer)
    codes, rates = model.bathtub(pin, found["vref_code"])
    trained = found["data_phase"]
    table = params["phase_ps"]
    turn = model.CYCLE_PS
    offset = (table[codes] - table[trained] + turn / 2) % turn - turn / 2
    order = np.argsort(offset)

    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=80)
    axes.semilogy(offset[order], np.maximum(rates[order], BER_FLOOR), color="tab:blue", linewidth=1)
    axes.axvline(0.0, color="grey", linewidth=0.6)
    axes.set_ylim(BER_FLOOR, 1)
    axes.set_xlim(-model.UI_PS, model.UI_PS)
    axes.set_xlabel("data phase from the trained code (ps)")
    axes.set_ylabel("error rate estimate")
    axes.set_title(f"bathtub at {corner}, case {case['name']} pin {pin_index}, Vref code {found['vref_code']}, "
                   f"phase code {trained}\nmodel estimate, {params['noise_mv_rms']:.2f} mV and "
                   f"{params['jitter_ps_rms']:.2f} ps rms, make model CORNER={corner}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return {"trained": float(rates[codes == trained][0])}


# BENCH

def run_case(case, figures, folder, build):
    pins = [{key: value for key, value in spec.items() if key != "expect"} for spec in case["pins"]]
    return training.train(figures, pins, folder, build, seed=case["seed"], map_pin=0)


def main():
    where = lane.corner()
    folder = where["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    cases = load_cases(os.environ.get("KAYEM_TRAINING_CASES") or CASES)

    # the corner's blocks, read from the lane's characterisation where it ran first, then the logic
    figures = lane.characterise(where)
    figures["strobe_offset_ps"] = (lane.channel_delay() + lane.STROBE_EDGE / 2) * 1e12
    params = model.check_params(figures)
    build = training.build(folder / "logic")

    with ThreadPoolExecutor(CASE_WORKERS) as pool:
        jobs = [pool.submit(run_case, case, figures, folder / f"case{index}", build)
                for index, case in enumerate(cases)]
        results = [job.result() for job in jobs]

    all_rows = []
    map_clocks = None
    for index, (case, result) in enumerate(zip(cases, results)):
        rows = judge(case, result, figures)
        all_rows += rows
        print(describe(case, result, rows))
        if map_clocks is None:
            map_clocks = training.map_word_clocks(result["points"])
        if index == 0:
            training.plot_trace(folder / "training_trace.png", result,
                                f"training trace, case {case['name']}, {where['name']}, model and logic")
            found = training.final_map(result["points"])
            if found is not None:
                trained = None if result["pins"][0]["time_out"] else result["pins"][0]
                step = found["step"].replace("_", " ")
                training.plot_map(folder / "training_map.png", found, trained,
                                  f"pin 0, {step} from the read port, case {case['name']}, {where['name']}\n"
                                  "white: no disagreement, +: trained codes")

    # pin 0 of the first case, unless a slip in the circuits timed it out
    chosen = bathtub_pin(cases, results)
    bathtub = {"trained": None}
    if chosen is None:
        print("model: no pin trained, so there is no bathtub")
    else:
        case, result, pin_index = chosen
        bathtub = plot_bathtub(folder / "bathtub.png", params, case, result, where["name"], pin_index=pin_index)

    figures_out = {
        "cases": len(cases),
        "trained_pins": sum(row["outcome"] == "trained" for row in all_rows),
        "expectation_misses": sum(row["miss"] for row in all_rows),
        "centre_phase_error_steps": worst(all_rows, "phase_steps"),
        "centre_threshold_error_steps": worst(all_rows, "threshold_steps"),
        "map_time_ms": None if map_clocks is None else map_clocks * training.WORD_PS * 1e-9,
        "noise_mv_rms": params["noise_mv_rms"],
        "jitter_ps_rms": params["jitter_ps_rms"],
    }
    figures_out.update({name: figures[name] for name in noise.FIGURES})
    figures_out["bathtub_trained_ber_estimate"] = bathtub["trained"]
    figures_out["cpu_s"] = spice.cpu_seconds()
    for name, value in figures_out.items():
        if value is None:
            print(f"model: no value for {name}")
        else:
            print(f"{name} = {value:.6g}")
    return 0 if all(value is not None for value in figures_out.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
