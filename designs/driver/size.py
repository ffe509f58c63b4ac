# ==============================================================================
# size.py : stage-by-stage Optuna sizing of the driver
# ==============================================================================

import argparse
import copy
import importlib.util
import json
import math
import multiprocessing
import resource
import shutil
import sys
import time
import traceback
import warnings
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import optuna
from optuna.storages import JournalStorage
from optuna.storages.journal import JournalFileBackend

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from kemlay import cli, measure, qam, runs, tone  # noqa: E402

schematic = cli.driver_schematic()
spec = importlib.util.spec_from_file_location(
    "driver_laws", Path(__file__).resolve().parent / "laws.py")
laws = importlib.util.module_from_spec(spec)
spec.loader.exec_module(laws)

CORNERS    = ("hot_low_r", "slow_hot", "tt", "fast_cold", "cold_high_r")
BINDING    = "hot_low_r"

# ------------------------------------------------------------------------------
# Guard-banded rows
# ------------------------------------------------------------------------------
# Kemlay architecture, section 3.3: gain 1 dB, eps 0.4 %, current 1 mA
# inside the window and output noise 1 nV/rtHz. The noise figure bound is
# the 4.5 dB of section 3.2. vbc_peak keeps 40 mV for mismatch at the two
# corners whose samples its row holds, since the first cut's samples rose up
# to 35 mV over the corner's own figure, and 10 mV at the other three.

GAIN_MIN       = 21.0        # dB
EPS_MAX        = 1.6         # %
IDD_WINDOW     = (16.0, 24.0)
NOISE_MAX      = 19.0        # nV/rtHz
NF_MAX         = 4.5         # dB
VBC_PEAK_MAX   = {"tt": 0.26, "slow_hot": 0.26, "fast_cold": 0.29,
                  "hot_low_r": 0.29, "cold_high_r": 0.29}
VCE_MAX        = 1.4         # V, BVCEO
VBC_REST_MAX   = 0.3         # V
HEADROOM_MIN   = 0.25        # V
MU_MIN         = 1.0

# Rows each step holds. Step 1 sizes the output stage on the first cut's
# stage 1, so it holds a gain floor 2 dB under the row, which step 2 takes
# back in stage 1. No common-mode lever of section 3.1 lifts mu above 1
# (driver sizing record, section 1), so mu_min is measured from step 3 on
# and not held, and the row stays listed.
STEP1_GAIN_MIN = 19.0        # dB
OUTPUT_ROWS    = ("rating", "gain", "idd_low", "idd_high", "vce_max", "vbc_max",
                  "tail2", "eps", "vbc_law", "vbc_peak", "vce_peak")
VBC_LAW_ERROR  = 0.01        # V, law under the tone bench at most, step 1 trials
FAILED         = 1e3         # violation of a trial that could not run

# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------
# Free parameters of Kemlay architecture, section 3.3, as (section, key,
# low, high, kind). Tail units are counted in reference units, and an
# output unit of two 80 um fingers is two of them. Step 1 also moves the
# level shift and the input bias drop, which set the output stage's base
# level in place of the plan's ideal driver. Its ranges are those where the
# eps law and the vbc law can hold together at hot_low_r: eps under 1.6 %
# needs about 9 mA a side, a load near 100 ohm and 6 ohm of degeneration or
# more, and vbc at the peak then needs the output bases level with their
# collectors, about 80 ohm of level shift on the first cut's stage 1 (driver
# sizing record, section 2). A first run over wider ranges met neither law
# with the other in 96 trials.

STEPS = {
    1: dict(name="output stage", trials=96, params=[
        ("tail",   "stage2_units",  160,  200,  "even"),
        ("stage2", "load",          80.0, 130.0, "float"),
        ("stage2", "degeneration",  5.0,  12.0, "float"),
        ("stage2", "devices",       4,    6,    "even"),
        ("stage2", "nx",            2,    4,    "even"),
        ("stage1", "level_shift",   30.0, 140.0, "float"),
        ("bias",   "drop",          3000.0, 5500.0, "float"),
    ]),
    2: dict(name="input stage", trials=96, params=[
        ("tail",   "stage1_units",  36,   80,   "even"),
        ("stage1", "load",          150.0, 400.0, "float"),
        ("stage1", "degeneration",  15.0, 45.0, "float"),
        ("stage1", "devices",       4,    6,    "even"),
        ("stage1", "nx",            2,    4,    "int"),
        ("stage1", "level_shift",   5.0,  200.0, "float"),
        ("bias",   "drop",          2500.0, 6000.0, "float"),
        ("bias",   "base",          1000.0, 4000.0, "float"),
    ]),
    3: dict(name="bias and coupling", trials=24, params=[
        ("tail",     "l",           0.5,  1.5,  "grid"),
        ("coupling", "input",       2e-12, 6e-12, "float"),
        ("coupling", "output",      6e-12, 16e-12, "float"),
        ("coupling", "bias",        1e-12, 4e-12, "float"),
        ("coupling", "supply",      10e-12, 40e-12, "float"),
    ]),
    4: dict(name="chain", trials=48, params=None),
}
CHAIN_SPREAD   = 0.2          # of each value, step 4
GRID           = 0.05         # um, mirror unit length
FINALISTS      = 2            # candidates of step 4 that run the samples
SAMPLES        = 10
SAMPLE_CORNERS = ("tt", "slow_hot")


# ------------------------------------------------------------------------------
# Sizing of a trial
# ------------------------------------------------------------------------------

def suggest(trial, params, base):
    sizing = copy.deepcopy(base)
    for section, key, low, high, kind in params:
        name = f"{section}.{key}"
        if kind == "even":
            value = 2 * trial.suggest_int(name, math.ceil(low / 2), high // 2)
        elif kind == "int":
            value = trial.suggest_int(name, low, high)
        elif kind == "grid":
            value = round(trial.suggest_float(name, low, high, step=GRID), 3)
        else:
            value = trial.suggest_float(name, low, high)
        sizing[section][key] = value
    return tidy(sizing)


def tidy(sizing):
    """Finger widths follow l at the first cut's W/L."""
    tail = sizing["tail"]
    tail["finger_w"] = round(40.0 * tail["l"], 3)
    tail["output_finger_w"] = round(80.0 * tail["l"], 3)
    return sizing


def chain_params(best):
    """Every value of steps 1 to 3 within CHAIN_SPREAD of its best."""
    params = []
    for step in (1, 2, 3):
        for section, key, low, high, kind in STEPS[step]["params"]:
            value = best[section][key]
            if (section, key) in [(p[0], p[1]) for p in params]:
                continue
            lower = max(low, value * (1 - CHAIN_SPREAD))
            upper = min(high, value * (1 + CHAIN_SPREAD))
            if kind in ("int", "even"):
                lower, upper = math.floor(lower), math.ceil(upper)
            elif kind == "grid":
                lower = round(math.ceil(lower / GRID - 1e-9) * GRID, 3)
                upper = round(math.floor(upper / GRID + 1e-9) * GRID, 3)
            if upper <= lower:
                upper = lower + {"even": 2, "grid": GRID, "float": 1e-9}.get(kind, 0)
            params.append((section, key, lower, upper, kind))
    return params


# ------------------------------------------------------------------------------
# Evaluation of a trial
# ------------------------------------------------------------------------------

def output_stage(folder):
    """The output devices, their vectors at the dc run's operating point,
    and their collector current a side."""
    devices = measure.run_devices(folder)
    vectors = measure.read_raw(folder / "dc.raw")
    found = [d for d in devices if d.model == "npn13g2"
             and d.path.startswith("xdut.xstage2.")]
    if not found:
        raise runs.RunError("no npn13G2 under xstage2")
    current = sum(measure.collector_current(vectors, d, 0) for d in found) / 2
    return found, vectors, current


def law_at(folder, sizing, corner):
    """eps of stage 2 by the law, at a corner's dc operating point."""
    two = sizing["stage2"]
    _, _, current = output_stage(folder)
    params = corner["params"]
    peak = laws.signal_current(params["pout_tone_dbm"], two["load"], params["rload"])
    return laws.eps_law_pct(current, peak, two["degeneration"], corner["temp"])


def vbc_law_at(folder, sizing, corner, peak_dbm):
    """vbc at the record's peak power by the law, from the rest point of
    the output devices at a corner's dc run."""
    found, vectors, current = output_stage(folder)
    at = lambda device, terminal: measure.voltage(vectors, device.terminals[terminal], 0)
    rest = max(at(d, "b") - at(d, "c") for d in found)
    two, rload = sizing["stage2"], corner["params"]["rload"]
    gain = laws.stage_gain(current, laws.side_emitter_ohms(
        two["degeneration"], two["devices"], two["nx"]),
        1 / (1 / two["load"] + 2 / rload), corner["temp"])
    return laws.vbc_peak_law(rest, laws.output_amplitude(peak_dbm, rload), gain)


def peak_power(corner):
    params = corner["params"]
    record = qam.record(float(params["symbol_rate"]), float(params["rolloff"]))
    return float(params["pout_avg_dbm"]) + record.papr_db()


def spreads(sizing, corner):
    amps = schematic.currents(sizing)
    found = {}
    for stage, current in (("stage1", amps["stage1"]), ("stage2", amps["stage2"])):
        part = sizing[stage]
        found[f"{stage}_spread_pct"] = laws.spread_pct(
            current / 2, part["devices"], part["nx"], part["degeneration"],
            corner["temp"])
    return found


def evaluate(sizing, folder, step, corners, law_limit):
    """Figures of a sizing at the five corners and its guarded rows."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sizing.json").write_text(json.dumps(sizing, indent=1))
    shortfalls = build_netlist(sizing, folder)
    netlist = folder / "driver.spice"
    figures = {"rating_shortfalls": len(shortfalls)}
    decks = ["dc", "ac", "noise"] + (["power_up"] if step >= 2 else []) \
        + (["stability"] if step >= 3 else [])
    for name in CORNERS:
        corner = corners[name]
        for deck in decks:
            found = runs.deck(deck, folder / f"{deck}_{name}", corner, netlist)
            for key, value in found.items():
                figures[f"{deck}.{key}.{name}"] = value
        figures.update({f"{k}.{name}": v for k, v in spreads(sizing, corner).items()})
        figures[f"law.vbc_peak_v.{name}"] = vbc_law_at(
            folder / f"dc_{name}", sizing, corner, peak_power(corner))
    figures["law_pct"] = law_at(folder / f"dc_{BINDING}", sizing, corners[BINDING])
    rows = held(step, guarded(figures, decks, gain_min(step)))
    others = [v for k, v in rows.items() if k not in ("eps", "vbc_peak", "vce_peak")]
    if figures["law_pct"] <= law_limit and not any(v > 0 for v in others):
        for name in CORNERS:
            found = runs.tone_bench(folder / f"tone_{name}", corners[name], netlist)
            for key in ("eps_pct", "vbc_peak_v", "vce_peak_v", "gain_db"):
                figures[f"tone.{key}.{name}"] = found[key]
            if found["eps_pct"] > EPS_MAX or found["vbc_peak_v"] > VBC_PEAK_MAX[name]:
                break
    return figures, held(step, guarded(figures, decks, gain_min(step)))


def gain_min(step):
    return STEP1_GAIN_MIN if step == 1 else GAIN_MIN


def held(step, rows):
    """The rows that a step holds, of all that guarded() gives."""
    if step == 1:
        return {k: v for k, v in rows.items() if k in OUTPUT_ROWS}
    return {k: v for k, v in rows.items() if k != "mu_min"}


def build_netlist(sizing, folder):
    path = folder / "sizing.toml"
    path.write_text(toml_text(sizing, "size.py trial"))
    return schematic.build(path, folder, "size.py trial")


def worst(figures, key, pick=max):
    values = [v for k, v in figures.items() if k.startswith(f"{key}.")]
    if not values:
        return None
    return pick(values)


def guarded(figures, decks, gain_floor=GAIN_MIN):
    """Each guarded row's violation: at most zero where it holds. A row
    whose figure is missing counts as violated by one unit."""
    def over(key, limit, pick=max, sense=1):
        value = worst(figures, key, pick)
        return 1.0 if value is None else sense * (value - limit)

    rows = {
        "rating":      float(figures["rating_shortfalls"]),
        "gain":        over("ac.gain_db", gain_floor, min, -1),
        "noise_out":   over("noise.vout_nv", NOISE_MAX),
        "nf":          over("noise.nf_db", NF_MAX),
        "idd_low":     over("dc.idd_ma", IDD_WINDOW[0], min, -1),
        "idd_high":    over("dc.idd_ma", IDD_WINDOW[1]),
        "vce_max":     over("dc.vce_max_v", VCE_MAX),
        "vbc_max":     over("dc.vbc_max_v", VBC_REST_MAX),
        "tail1":       over("dc.tail1_headroom_v", HEADROOM_MIN, min, -1),
        "tail2":       over("dc.tail2_headroom_v", HEADROOM_MIN, min, -1),
        "eps":         over("tone.eps_pct", EPS_MAX),
        "vbc_peak":    max(figures[f"tone.vbc_peak_v.{name}"] - limit
                           if f"tone.vbc_peak_v.{name}" in figures else 1.0
                           for name, limit in VBC_PEAK_MAX.items()),
        "vce_peak":    over("tone.vce_peak_v", VCE_MAX),
        # A screen that lets the law's measured error through
        "vbc_law":     max(figures[f"law.vbc_peak_v.{name}"] - limit - VBC_LAW_ERROR
                           if f"law.vbc_peak_v.{name}" in figures else 1.0
                           for name, limit in VBC_PEAK_MAX.items()),
    }
    tones = [k for k in figures if k.startswith("tone.eps_pct.")]
    if len(tones) < len(CORNERS):
        rows["eps"] = max(rows["eps"], 0.01 + max(0.0, figures.get("law_pct", 9) - EPS_MAX))
    if "power_up" in decks:
        for kind, limit in measure.RATINGS.items():
            rows[f"power_up_{kind}"] = over(f"power_up.{kind}", limit)
            if kind != "npn_vce_on_v":
                rows[f"off_{kind}"] = over(f"power_up.off_{kind}", limit)
    if "stability" in decks:
        rows["mu_min"] = over("stability.mu_min", MU_MIN, min, -1)
    return rows


def spread_violation(figures):
    values = [v for k, v in figures.items() if "_spread_pct." in k]
    return max(values) - laws.SPREAD_LIMIT if values else 1.0


# ------------------------------------------------------------------------------
# Sizing file
# ------------------------------------------------------------------------------

ORDER = ("tail", "stage1", "stage2", "bias", "coupling", "common")


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, float):
        return f"{value:.6g}" if "e" in f"{value:.6g}" or "." in f"{value:.6g}" \
            else f"{value:.6g}.0"
    return str(value)


def toml_text(sizing, command, notes=()):
    rule = "# " + "=" * 78
    lines = [rule, "# sizing.toml : driver sizes written by the sizing", rule,
             f"# Written by: {command}"] + [f"# {note}" for note in notes]
    for section in ORDER:
        lines += ["", f"[{section}]"]
        for key in schematic.SECTIONS[section]:
            lines.append(f"{key:<16}= {toml_value(sizing[section][key])}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

def cpu_seconds():
    """User CPU of this process and the ngspice runs it waited for."""
    return resource.getrusage(resource.RUSAGE_SELF).ru_utime + \
        resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def constraints(trial):
    return trial.user_attrs.get("constraints", [1.0])


def sampler_for(kind, seed):
    if kind == "random":
        return optuna.samplers.RandomSampler(seed=seed)
    return optuna.samplers.TPESampler(seed=seed, constraints_func=constraints,
                                      n_startup_trials=16, multivariate=True)


def objective_for(step, base, params, out, corners, law_limit, hold_spread):
    def objective(trial):
        sizing = suggest(trial, params, base)
        folder = out / f"step{step}" / f"trial_{trial.number:03d}"
        started = cpu_seconds()
        try:
            figures, rows = evaluate(sizing, folder, step, corners, law_limit)
            error = ""
        except Exception as failure:  # a trial that cannot run is infeasible
            figures, rows = {}, {"run": FAILED}
            error = f"{type(failure).__name__}: {failure}"
            (folder / "error.txt").write_text(traceback.format_exc())
        cpu = cpu_seconds() - started
        spread = spread_violation(figures) if figures else FAILED
        values = list(rows.values()) + ([spread] if hold_spread else [])
        trial.set_user_attr("constraints", values)
        trial.set_user_attr("rows", rows)
        trial.set_user_attr("spread", spread)
        trial.set_user_attr("sizing", sizing)
        trial.set_user_attr("figures", figures)
        trial.set_user_attr("error", error)
        trial.set_user_attr("cpu_s", cpu)
        noise = worst(figures, "noise.vout_nv") if figures else None
        return 1e3 if noise is None else noise
    return objective


def worker(arguments):
    (step, base, params, out, kind, seed, storage_path, trials, law_limit,
     hold_spread) = arguments
    runs.spice_init(out / "spiceinit")
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    # constraints_func is deprecated from Optuna 5 and works up to 7
    warnings.filterwarnings("ignore", category=FutureWarning)
    storage = JournalStorage(JournalFileBackend(str(storage_path)))
    study = optuna.load_study(study_name=f"step{step}", storage=storage,
                              sampler=sampler_for(kind, seed))
    corners = runs.corners()
    objective = objective_for(step, base, params, out, corners, law_limit, hold_spread)
    study.optimize(objective, callbacks=[
        optuna.study.MaxTrialsCallback(trials, states=None), progress])
    return 0


def feasible(trial):
    return trial.state == optuna.trial.TrialState.COMPLETE and \
        all(v <= 0 for v in trial.user_attrs.get("constraints", [1.0]))


def progress(study, trial):
    done = [t for t in study.get_trials(deepcopy=False)
            if t.state == optuna.trial.TrialState.COMPLETE]
    good = [t for t in done if feasible(t)]
    best = min((t.value for t in good), default=None)
    rows = trial.user_attrs.get("rows", {})
    failing = ",".join(k for k, v in rows.items() if v > 0)
    state = "feasible" if feasible(trial) else \
        trial.user_attrs.get("error") or f"misses {failing}"
    shown = "none yet" if best is None else f"{best:.3f} nV/rtHz"
    print(f"{study.study_name} trial {trial.number:3d}: noise {trial.value:8.3f}, "
          f"{state}, {trial.user_attrs.get('cpu_s', 0):.0f} s CPU; "
          f"best feasible {shown}", flush=True)


def run_step(step, base, params, out, kind, seed, cores, law_limit, hold_spread):
    storage_path = out / "journal.log"
    storage = JournalStorage(JournalFileBackend(str(storage_path)))
    name = f"step{step}"
    optuna.create_study(study_name=name, storage=storage, direction="minimize",
                        load_if_exists=True)
    trials = STEPS[step]["trials"]
    study = optuna.load_study(study_name=name, storage=storage)
    done = [t for t in study.get_trials(deepcopy=False)
            if t.state == optuna.trial.TrialState.COMPLETE]
    if len(done) >= trials:
        return done
    arguments = [(step, base, params, out, kind, seed + worker_index,
                  storage_path, trials, law_limit, hold_spread)
                 for worker_index in range(cores)]
    with multiprocessing.get_context("spawn").Pool(cores) as pool:
        pool.map(worker, arguments)
    study = optuna.load_study(study_name=name, storage=storage)
    return [t for t in study.get_trials(deepcopy=False)
            if t.state == optuna.trial.TrialState.COMPLETE]


def best_of(trials):
    """Least objective among the feasible trials, else the least summed
    violation."""
    good = [t for t in trials if feasible(t)]
    if good:
        return min(good, key=lambda t: t.value), True
    violation = lambda t: sum(max(0.0, v) for v in t.user_attrs["constraints"])
    return min(trials, key=violation), False


# ------------------------------------------------------------------------------
# Before step 1
# ------------------------------------------------------------------------------

def feasibility(base, corners):
    """Closed forms of Kemlay architecture, sections 2.3 and 3.2, at the
    hot corners: the ballast voltage that the spread rows need, and what
    it leaves of the gain and the stage-2 tail's headroom."""
    amps = schematic.currents(base)
    one, two = base["stage1"], base["stage2"]
    rows = []
    for name in ("hot_low_r", "slow_hot"):
        temp = corners[name]["temp"]
        gains = []
        for stage, part, current, load in (
                ("stage1", one, amps["stage1"] / 2, one["load"]),
                ("stage2", two, amps["stage2"] / 2,
                 1 / (1 / two["load"] + 2 / corners[name]["params"]["rload"]))):
            volts = laws.ballast_volts_for(current, part["devices"], part["nx"], temp)
            present = current * part["degeneration"]
            needed = volts / current
            gain_now = laws.stage_gain(current, laws.side_emitter_ohms(
                part["degeneration"], part["devices"], part["nx"]), load, temp)
            gain_held = laws.stage_gain(current, laws.side_emitter_ohms(
                needed, part["devices"], part["nx"]), load, temp)
            gains.append(20 * math.log10(gain_now / gain_held))
            rows.append(dict(corner=name, stage=stage, side_ma=current * 1e3,
                             ballast_mv=present * 1e3, needed_mv=volts * 1e3,
                             degeneration=part["degeneration"], needed_ohms=needed,
                             gain_loss_db=gains[-1],
                             extra_drop_mv=(volts - present) * 1e3))
    return rows


def calibrate(base, out, corners):
    """Law against the tone bench at the binding corner, on the base."""
    folder = out / "calibration"
    folder.mkdir(parents=True, exist_ok=True)
    shortfalls = build_netlist(base, folder)
    netlist = folder / "driver.spice"
    corner = corners[BINDING]
    runs.deck("dc", folder / f"dc_{BINDING}", corner, netlist)
    law = law_at(folder / f"dc_{BINDING}", base, corner)
    bench = runs.tone_bench(folder / f"tone_{BINDING}", corner, netlist,
                            peak=False)["eps_pct"]
    return dict(law_pct=law, bench_pct=bench, error_pct=bench - law,
                shortfalls=len(shortfalls))


# ------------------------------------------------------------------------------
# Samples of the finalists
# ------------------------------------------------------------------------------

def sampled(sizing, folder, corners, cores):
    """The sampled rows: dc at five corners and tone at tt and slow_hot,
    SAMPLES each, over the cores."""
    netlist = folder / "driver.spice"
    jobs = [("dc", name, sample) for name in CORNERS
            for sample in range(1, SAMPLES + 1)]
    jobs += [("tone", name, sample) for name in SAMPLE_CORNERS
             for sample in range(1, SAMPLES + 1)]

    def one(job):
        kind, name, sample = job
        where = folder / f"{kind}_{name}_{sample}"
        if kind == "dc":
            return job, runs.deck("dc", where, corners[name], netlist, sample)
        return job, runs.tone_bench(where, corners[name], netlist, sample)

    figures = {}
    with ThreadPoolExecutor(max_workers=cores) as pool:
        for (kind, name, sample), found in pool.map(one, jobs):
            keys = ("vce_max_v", "vbc_max_v", "tail1_headroom_v", "tail2_headroom_v",
                    "idd_ma") if kind == "dc" else ("eps_pct", "vbc_peak_v", "gain_db")
            for key in keys:
                figures[f"sampled.{key}.{name}_{sample}"] = found[key]
    return figures


def signed_rows_met(found):
    """The specification's and the project's own limits, unguarded."""
    pick = lambda key, how: how(v for k, v in found.items()
                                if k.startswith(f"sampled.{key}."))
    return (pick("vbc_peak_v", max) <= 0.3 and pick("eps_pct", max) <= 2.0
            and pick("vbc_max_v", max) <= VBC_REST_MAX
            and pick("vce_max_v", max) <= VCE_MAX
            and min(pick("tail1_headroom_v", min),
                    pick("tail2_headroom_v", min)) >= HEADROOM_MIN)


def build_drawn_for(sizing, folder, current):
    """Netlist with the output array drawn for a lower current than it
    carries. Its ballast keeps its value and only narrows, so an attempt
    that the array's rating refuses can still be simulated."""
    parts = schematic.parts

    def lowered(values):
        return [(label, name, primitive,
                 dict(params, current=min(params["current"], current))
                 if name == "driver_stage2" else params, nets)
                for label, name, primitive, params, nets in parts(values)]
    schematic.parts = lowered
    try:
        return build_netlist(sizing, folder)
    finally:
        schematic.parts = parts


def attempts(sizing, out, corners, cores, units=(4, 8, 12)):
    """Output arrays of 2, 4 and 6 devices of Nx=2 a side on the step's
    current, load and degeneration, each with its halved copy at Nx=1
    (third round, T12), and the step's own array and its halved copy.
    Six units a side have no halved copy, since an interleaved pair needs an
    even count a side and Nx is whole."""
    cases = []
    for count in units:
        array = copy.deepcopy(sizing)
        array["stage2"]["devices"], array["stage2"]["nx"] = count // 2, 2
        cases.append((f"units_{count}", array))
    cases.append(("chosen", copy.deepcopy(sizing)))
    jobs, refused = [], {}
    for label, array in cases:
        half = copy.deepcopy(array)
        half["stage2"]["nx"] = array["stage2"]["nx"] // 2
        for kind, case in (("full", array), ("halved", half)):
            folder = out / "attempts" / f"{label}_{kind}"
            folder.mkdir(parents=True, exist_ok=True)
            try:
                shortfalls = len(build_netlist(case, folder))
            except (schematic.SizingError, ValueError):
                # Refused by the rating or the ballast's geometry: drawn for what a device may carry
                two = case["stage2"]
                rated = laws.NPN_RATED_UNIT * two["nx"] * two["devices"]
                try:
                    shortfalls = f"drawn for {rated * 1e3:.3g} mA a side, " \
                        f"{len(build_drawn_for(case, folder, rated))} parts short"
                except (schematic.SizingError, ValueError) as error:
                    refused[(label, kind)] = str(error)
                    continue
            for name in ("tt", BINDING):
                jobs.append((label, kind, name, folder, shortfalls))

    def one(job):
        label, kind, name, folder, shortfalls = job
        try:
            found = runs.tone_bench(folder / f"tone_{name}", corners[name],
                                    folder / "driver.spice", peak=False)["eps_pct"]
        except (runs.RunError, tone.ToneError, measure.MeasureError) as error:
            found = f"no figure: {error}"
        return job, found

    record = {label: {"stage2": dict(array["stage2"])} for label, array in cases}
    for (label, kind), message in refused.items():
        record[label][f"{kind}_refused"] = message
    with ThreadPoolExecutor(max_workers=cores) as pool:
        for (label, kind, name, folder, shortfalls), found in pool.map(one, jobs):
            entry = record.setdefault(label, {})
            entry[f"{kind}_{name}_eps_pct"] = found
            entry[f"{kind}_rating_shortfalls"] = shortfalls
    return record


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def summary(trial):
    figures = trial.user_attrs["figures"]
    picks = {"gain_min_db": ("ac.gain_db", min), "noise_max_nv": ("noise.vout_nv", max),
             "nf_max_db": ("noise.nf_db", max), "idd_min_ma": ("dc.idd_ma", min),
             "idd_max_ma": ("dc.idd_ma", max), "eps_max_pct": ("tone.eps_pct", max),
             "vbc_peak_max_v": ("tone.vbc_peak_v", max),
             "tail1_min_v": ("dc.tail1_headroom_v", min),
             "tail2_min_v": ("dc.tail2_headroom_v", min),
             "mu_min": ("stability.mu_min", min),
             "spread_max_pct": (None, None)}
    found = {}
    for name, (key, pick) in picks.items():
        if key is None:
            values = [v for k, v in figures.items() if "_spread_pct." in k]
            found[name] = max(values) if values else None
        else:
            found[name] = worst(figures, key, pick)
    found["law_pct"] = figures.get("law_pct")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="size.py")
    parser.add_argument("--cores", type=int, default=4)
    parser.add_argument("--seed", type=int, default=20261222)
    parser.add_argument("--sampler", choices=("tpe", "random"), default="tpe")
    parser.add_argument("--start", default=str(ROOT / "designs/driver/sizing.toml"))
    parser.add_argument("--out", required=True)
    parser.add_argument("--write", help="sizing file to write the result to")
    parser.add_argument("--resume", action="store_true", help="keep the run "
                        "folder and its journal, and run only the trials missing")
    parser.add_argument("--trials", type=int, help="trials of every step, in place "
                        "of each step's own count")
    args = parser.parse_args(argv)
    command = "python3 designs/driver/size.py " + " ".join(
        sys.argv[1:] if argv is None else argv)
    out = Path(args.out).resolve()
    if out.exists() and not args.resume:
        shutil.rmtree(out)
    out.mkdir(parents=True, exist_ok=True)
    runs.spice_init(out / "spiceinit")
    corners = runs.corners()
    base = schematic.load(args.start)
    record = {"command": command, "sampler": args.sampler, "seed": args.seed,
              "cores": args.cores, "steps": {}}

    record["feasibility"] = feasibility(base, corners)
    for row in record["feasibility"]:
        print("feasibility " + ", ".join(f"{k} {v:.4g}" if isinstance(v, float)
                                         else f"{k} {v}" for k, v in row.items()),
              flush=True)
    record["calibration"] = calibrate(base, out, corners)
    law_limit = EPS_MAX + abs(record["calibration"]["error_pct"])
    print(f"calibration {record['calibration']}, tone runs where the law is "
          f"under {law_limit:.3f} %", flush=True)
    hold_spread = all(row["gain_loss_db"] < 1.0 for row in record["feasibility"])

    best = base
    for step in (1, 2, 3, 4):
        if args.trials:
            STEPS[step]["trials"] = args.trials
        params = STEPS[step]["params"] or chain_params(best)
        started = time.time()
        trials = run_step(step, best, params, out, args.sampler, args.seed,
                          args.cores, law_limit, hold_spread)
        chosen, met = best_of(trials)
        ordered = sorted(trials, key=lambda t: t.number)
        first = next((t.number + 1 for t in ordered if feasible(t)), None)
        record["steps"][step] = {
            "name": STEPS[step]["name"], "trials": len(trials),
            "params": [f"{s}.{k}" for s, k, *_ in params],
            "best_trial": chosen.number, "met": met,
            "first_feasible_trial": first,
            "feasible_trials": sum(feasible(t) for t in trials),
            "spread_trials": sum(t.user_attrs["spread"] <= 0 for t in trials),
            "best_spread_pct": min((laws.SPREAD_LIMIT + t.user_attrs["spread"]
                                    for t in trials if feasible(t)), default=None),
            "cpu_minutes": sum(t.user_attrs["cpu_s"] for t in trials) / 60,
            "wall_minutes": (time.time() - started) / 60,
            "figures": summary(chosen), "rows": chosen.user_attrs["rows"],
            "sizing": chosen.user_attrs["sizing"],
        }
        print(f"step {step} {STEPS[step]['name']}: trial {chosen.number}, "
              f"{'meets' if met else 'misses'} its rows, "
              f"{json.dumps(record['steps'][step]['figures'])}", flush=True)
        best = chosen.user_attrs["sizing"]
        if step == 1 and args.sampler == "tpe":
            record["attempts"] = attempts(best, out, corners, args.cores)
            print(f"attempts {json.dumps(record['attempts'])}", flush=True)
        (out / "record.json").write_text(json.dumps(record, indent=1, default=str))

    if args.sampler == "tpe":
        study = optuna.load_study(study_name="step4", storage=JournalStorage(
            JournalFileBackend(str(out / "journal.log"))))
        good = sorted([t for t in study.get_trials(deepcopy=False) if feasible(t)],
                      key=lambda t: t.value)[:FINALISTS]
        record["finalists"] = []
        for trial in good:
            folder = out / "step4" / f"trial_{trial.number:03d}"
            started = cpu_seconds()
            figures = sampled(trial.user_attrs["sizing"], folder, corners, args.cores)
            record["finalists"].append({
                "trial": trial.number, "noise": trial.value,
                "met": signed_rows_met(figures),
                "vbc_peak_max_v": max(v for k, v in figures.items()
                                      if k.startswith("sampled.vbc_peak_v.")),
                "eps_max_pct": max(v for k, v in figures.items()
                                   if k.startswith("sampled.eps_pct.")),
                "tail_min_v": min(v for k, v in figures.items()
                                  if "_headroom_v." in k),
                "cpu_minutes": (cpu_seconds() - started) / 60})
            print(f"finalist {record['finalists'][-1]}", flush=True)
        chosen = next((f for f in record["finalists"] if f["met"]), None)
        if chosen is not None:
            best = study.trials[chosen["trial"]].user_attrs["sizing"]
        record["chosen_trial"] = None if chosen is None else chosen["trial"]
        record["halved"] = attempts(best, out / "final", corners, args.cores,
                                    units=())["chosen"]
        (out / "record.json").write_text(json.dumps(record, indent=1, default=str))
        if args.write:
            Path(args.write).write_text(toml_text(best, command))
    (out / "record.json").write_text(json.dumps(record, indent=1, default=str))
    return 0


if __name__ == "__main__":
    sys.exit(main())
