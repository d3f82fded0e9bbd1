#!/usr/bin/env python3
"""Runs the shortest pulse at N = 8 and the settling after code changes, and writes doc/conditions.rst."""
import argparse
import concurrent.futures
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from chathresh import bench, conditions, rst, wrdata  # noqa: E402

CONFIG = "signoff/chathresh.toml"
LIMITS = "signoff/chathresh.limits.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
POLES = [2.0 + 0.25 * k for k in range(13)]
PE = 8
REFERENCE_POLE = 5.0
REFERENCE_GAIN = 90.93  # fegain of benches/lib/sipm.sp
LOW_CODES = [0, 184]
MAX_STEP_NS = 2.0  # MAX_STEP of benches/settling.py


def corner_temperatures():
    with open(ROOT / LIMITS, "rb") as limits:
        corners = {corner["name"]: corner["temp"] for corner in tomllib.load(limits)["corner"]}
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise SystemExit(f"conditions: corners {missing} not in {LIMITS}")
    return corners


TEMPERATURES = corner_temperatures()


# Rows of these benches pin lsb_high and temp to other values and add runs of
# their own. Giving both explicitly, at the corner's own temperature, leaves one
# run a point.
def scan_pins(corner, pole, gain):
    return {"pe": PE, "lsb_high": 0, "temp": TEMPERATURES[corner], "pole_ns": pole, "fegain": gain}


def scan_command(corner, pole, gain, folder):
    pins = [f"--at={name}={value:g}" for name, value in scan_pins(corner, pole, gain).items()]
    return ["signoff", "sim", CONFIG, "scan", "--corner", corner, "--samples", "0"] + pins + [
        "-j", "1", "--out", str(folder)]


def gain_deck():
    lines = ["chathresh front-end gain for each pole", f".include {ROOT / 'benches/lib/sipm.sp'}"]
    lines += [f"x{k} out{k} 0 sipm_source npe=1 tfire=10n pole_ns={pole:g} fegain=1" for k, pole in enumerate(POLES)]
    lines += [".control", "tran 10p 100n 0 10p",
              "wrdata gain.dat " + " ".join(f"v(out{k})" for k in range(len(POLES))), ".endc", ".end", ""]
    return "\n".join(lines)


def front_end_gains(folder):
    """fegain for each pole, so that one photoelectron peaks as with the 5 ns pole."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "gain.sp").write_text(gain_deck())
    try:
        bench.run_ngspice(folder, "gain.sp")
        time, pulses = wrdata.read(folder / "gain.dat", len(POLES))
        peaks = {pole: conditions.pulse_peak(time, pulse) for pole, pulse in zip(POLES, pulses)}
        gains = conditions.front_end_gains(peaks, REFERENCE_POLE, REFERENCE_GAIN)
    except (bench.SimulationError, wrdata.BenchDataError, conditions.ConditionsError) as error:
        raise SystemExit(f"conditions: front-end gains: {error}")
    return {pole: round(gain, 2) for pole, gain in gains.items()}, peaks


def settling_command(corner, folder):
    return ["signoff", "sim", CONFIG, "settling", "--corner", corner, "--samples", "0",
            "--at", f"temp={TEMPERATURES[corner]}",
            "--at", "code_low=" + ",".join(str(code) for code in LOW_CODES), "-j", "1", "--out", str(folder)]


SCAN_SHOWN = (f"signoff sim {CONFIG} scan --corner CORNER --samples 0 --at pe={PE} --at lsb_high=0 "
              "--at temp=TEMP --at pole_ns=POLE --at fegain=GAIN -j 1")
SETTLING_SHOWN = (f"signoff sim {CONFIG} settling --corner CORNER --samples 0 --at temp=TEMP "
                  "--at code_low=" + ",".join(str(code) for code in LOW_CODES) + " -j 1")


class Runner:
    def __init__(self, out, reuse):
        self.out = out
        self.reuse = reuse

    def run(self, name, command):
        log = self.out / f"{name}.log"
        if not (self.reuse and log.exists()):
            result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
            log.write_text(result.stdout + result.stderr + f"exit {result.returncode}\n")
            print(f"{name}: exit {result.returncode}", flush=True)
        return log.read_text()


def search(runner, corner, gains):
    figures = {}

    def passes(pole):
        name = f"scan_{corner}_{pole:g}"
        text = runner.run(name, scan_command(corner, pole, gains[pole], runner.out / name))
        pins = scan_pins(corner, pole, gains[pole])
        figures[pole] = conditions.select(conditions.parse_runs(text, "scan"), corner, pins)
        return conditions.fires_cleanly(figures[pole])

    try:
        shortest, tried = conditions.shortest_passing(POLES, passes)
    except conditions.ConditionsError as error:
        return {"error": str(error)}
    return {"shortest": shortest, "tried": tried, "figures": figures}


def settle(runner, corner):
    name = f"settling_{corner}"
    text = runner.run(name, settling_command(corner, runner.out / name))
    try:
        runs = conditions.parse_runs(text, "settling")
        return {low: conditions.select(runs, corner, {"temp": TEMPERATURES[corner], "code_low": low})
                for low in LOW_CODES}
    except conditions.ConditionsError as error:
        return {"error": str(error)}


def pulse_rows(searches):
    body, misses = [], []
    for corner in CORNERS:
        result = searches[corner]
        if "error" in result:
            state = "not run" if result["error"] == "not run" else "run failed"
            body.append([corner, state, result["error"], "", "", ""])
            misses.append(f"scan search at {corner}: {result['error']}")
            continue
        figures, shortest = result["figures"], result["shortest"]
        failing = [pole for pole, outcome in result["tried"] if not outcome]
        below = f"{max(failing):g}" if failing else "none tried"
        tried = ", ".join(f"{pole:g} {'fires' if outcome else 'misses'}" for pole, outcome in result["tried"])
        if shortest is None:
            body.append([corner, "none up to 5 ns", "", "", below, tried])
            misses.append(f"scan at {corner}: the channel misses N = 8 even with the 5 ns pole")
            continue
        at = figures[shortest]
        body.append([corner, f"{shortest:g}", f"{conditions.figure(at, 'above_ns'):.2f}",
                     f"{conditions.figure(at, 'sig_peak_mv'):.1f}", below, tried])
    return body, misses


def settle_rows(settlings):
    body, misses = [], []
    for corner in CORNERS:
        result = settlings[corner]
        if "error" in result:
            state = "not run" if result["error"] == "not run" else "run failed"
            body.append([corner, state, result["error"], ""])
            misses.append(f"settling at {corner}: {result['error']}")
            continue
        steps = [(f"{low} to 1023", result[low], "up") for low in LOW_CODES]
        steps += [(f"1023 to {low}", result[low], "down") for low in LOW_CODES]
        for label, figures, way in steps:
            body.append([corner, label, f"{conditions.figure(figures, f'settle_{way}_ns'):.1f}",
                         f"{conditions.figure(figures, f'settle_{way}_1lsb_ns'):.1f}"])
    return body, misses


def write_doc(path, searches, settlings, out, gains, peaks):
    pulse_body, pulse_misses = pulse_rows(searches)
    settle_body, settle_misses = settle_rows(settlings)
    lines = [
        "Conditions of use",
        "=================",
        "",
        "This file is written by ``make conditions`` (scripts/conditions.py). Every",
        "figure comes from ``signoff sim`` runs of the whole channel at the CI corners",
        f"of {CONFIG}, with the extracted cell array (build/layout/cell_array.spice) and",
        "every other block from its schematic. The logs of the runs are kept in",
        f"{out}.",
        "",
        "Shortest pulse at N = 8",
        "-----------------------",
        "",
        "The scan bench loads code 184 (a threshold of 300 mV) and sends an N = 8 flash",
        "and then an N = 7 flash from the SiPM source. The pole of the source's front",
        "end (pole_ns, 5 ns by default) is shortened, and its gain (fegain) is set for",
        "each pole so that one photoelectron still peaks as with the 5 ns pole and",
        "90.93. Only the pulse gets shorter. The gains come from one ngspice run of",
        "the bare source at N = 1 with 10 ps steps (gain.sp in the run folder).",
        "A pole passes when the channel fires once on",
        "N = 8 and stays silent on N = 7 and between the flashes. We bisect over a",
        "0.25 ns grid from 2 to 5 ns, both ends tried first, and take passing to be",
        "monotonic in the pole. Each point is one run of",
        "",
        f"``{SCAN_SHOWN}``",
        "",
        "with the corner and pole filled in. The time above the threshold is the time",
        "that sig spends above vth as it stood before the N = 8 flash, from the",
        "deck's samples (steps of up to 1 ns).",
        "",
    ]
    lines += rst.list_table(["corner", "shortest pole (ns)", "time above threshold (ns)", "peak of sig (mV)",
                    "longest failing pole (ns)", "poles tried (ns)"], pulse_body)
    lines += ["Gains of the front end, with the peak of one photoelectron at unit gain:", ""]
    lines += rst.list_table(["pole (ns)", "fegain", "1 pe peak at unit gain (mV)"],
                   [[f"{pole:g}", f"{gains[pole]:.2f}", f"{1e3 * peaks[pole]:.4f}"] for pole in POLES])
    lines += [
        "Time to use the threshold after a code change",
        "---------------------------------------------",
        "",
        "The settling bench registers a new code through the decoder and measures",
        "from the clock edge that registers it (clk at the decoder crossing half of",
        "vddl) until vth stays within 0.5 LSB, and within 1 LSB, of its final value.",
        "The final values come from operating points of the DAC at each code. The",
        f"deck starts at 0.5 ns steps and lets them grow to {MAX_STEP_NS:g} ns where",
        "nothing moves, and crossings between samples are interpolated. With the",
        "default code_low = 0 the steps are those of the settling row, and with",
        "code_low = 184 the low code is registered 400 ns ahead of the step up.",
        "Each corner is one run of",
        "",
        f"``{SETTLING_SHOWN}``",
        "",
    ]
    lines += rst.list_table(["corner", "step (code)", "to 0.5 LSB (ns)", "to 1 LSB (ns)"], settle_body)
    misses = pulse_misses + settle_misses
    lines += ["Misses and failed runs", "----------------------", ""]
    lines += [f"- {miss}" for miss in misses] or ["None."]
    path.write_text("\n".join(lines) + "\n")
    return misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/conditions")
    parser.add_argument("--doc", default="doc/conditions.rst")
    parser.add_argument("--reuse", action="store_true", help="read the logs of earlier runs where they exist")
    parser.add_argument("--search", default=",".join(CORNERS), help="corners of the pole search")
    parser.add_argument("--settle", default=",".join(CORNERS), help="corners of the settling runs")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    runner = Runner(out, args.reuse)

    gains, peaks = front_end_gains(out / "gain")
    searched = [corner for corner in CORNERS if corner in args.search.split(",")]

    # settling first, then the searches at typical and slow, each job one core
    settled = [corner for corner in CORNERS if corner in args.settle.split(",")]
    jobs = [("settle", corner) for corner in settled] + [("search", corner) for corner in searched]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {(kind, corner): pool.submit(settle, runner, corner) if kind == "settle"
                   else pool.submit(search, runner, corner, gains) for kind, corner in jobs}
    searches = {corner: futures["search", corner].result() if corner in searched else {"error": "not run"}
                for corner in CORNERS}
    settlings = {corner: futures["settle", corner].result() if corner in settled else {"error": "not run"}
                 for corner in CORNERS}

    misses = write_doc(ROOT / args.doc, searches, settlings, args.out, gains, peaks)
    print(f"{len(misses)} misses or failed runs; see {args.doc}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
