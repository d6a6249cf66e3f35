"""The model bench: block parameters, transistor DC records and the model at one corner.

Run by signoff as a command bench (python3 -m lightshare.model_bench), from
the project's root with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lightshare import model, post
from lightshare.decimate import TAPS, sinc2_filter

ROOT = Path(__file__).resolve().parent.parent
FULL_SCALE = post.FULL_SCALE

# Three DC inputs off the 1/8192 grid of the sinc-squared average, one of them
# near 0.7 V, and none of them an input of another DC bench
DC_INPUTS_V = (-0.4613, 0.1037, 0.6963)

# Five periods of reset, the 16 samples of the loop's start that every DC
# figure leaves out, then 259 samples, which hold five sinc-squared windows
RESET_PERIODS = 5
RECORD_PERIODS = RESET_PERIODS + post.DC_SKIP + TAPS + 4

# Main figure and the fast setting's, each on 65,536 samples with a coherent tone
SNDR_SAMPLES = 65536
SLOW_TONE = {"setting": "slow", "amplitude_dbfs": -6.0, "tone_hz": 250.0, "band_hz": 1000.0}
FAST_TONE = {"setting": "fast", "amplitude_dbfs": -6.0, "tone_hz": 1000.0, "band_hz": 4000.0}

# The transistor records are silent apart from the comparator's seeded noise,
# so the model runs them with its noise terms off
AGREEMENT_TERMS = tuple(term for term in model.TERMS if term not in model.NOISE_TERMS)
SEED = 1

INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|timestep too small|"
                           r"singular matrix", re.IGNORECASE)


def expand(path):
    """Deck text with every .include $ROOT/... replaced by the file itself."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            lines.extend(expand(ROOT / match.group(1)).splitlines())
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def record_deck(volts, header, netlist):
    return (
        f"model_dc: whole modulator at a DC input of {volts:.4f} V, 256 kHz, for the model's agreement\n"
        f".include {header}\n"
        f".include {netlist}\n"
        f".param fs=256k periods={RECORD_PERIODS} reset_periods={RESET_PERIODS} t_pd=2u "
        f"vin_start={volts} vin_stop={volts} fast=0\n"
        + expand(ROOT / "benches/modulator_sources.inc")
        + expand(ROOT / "benches/input_ramp.inc")
        + expand(ROOT / "benches/modulator_record.inc")
        + ".end\n"
    )


def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise RuntimeError(f"{name} is not set; the model bench runs under signoff")
    return value


def start_records(folder, header, netlist):
    runs = []
    for number, volts in enumerate(DC_INPUTS_V):
        run = folder / f"record_{number}"
        run.mkdir(parents=True, exist_ok=True)
        (run / "run.sp").write_text(record_deck(volts, header, netlist))
        log = open(run / "run.log", "w")
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                                   stderr=subprocess.STDOUT)
        runs.append((volts, run, process, log))
    return runs


def finish_record(run, process, log):
    code = process.wait()
    log.close()
    text = (run / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if NGSPICE_ERROR.search(line)]
    if code != 0 or errors:
        detail = errors[0].strip() if errors else f"exit code {code}"
        raise RuntimeError(f"{run}/run.log: ngspice failed ({detail})")
    if not (run / "bitstream.txt").is_file():
        raise RuntimeError(f"{run}: ngspice wrote no bitstream.txt")


def transistor_windows(run, vdd):
    """Settled sinc-squared windows of one record in volts, with its bit figures."""
    post.READ.clear()
    record = post.Record(run / "bitstream.txt", vdd, {"bit": "bit", "inp": "inp", "inn": "inn"})
    record.require(post.DC_SKIP + TAPS, "the model's agreement record")
    bits = record.bits(vdd)[post.DC_SKIP :]
    level = record.input_fs()[post.DC_SKIP :]
    figures = dict(record.figures)
    output = FULL_SCALE * sinc2_filter(bits)
    reference = FULL_SCALE * post.sinc2_filter_input(level)
    return output, reference, bits.size, figures


def model_windows(parameters, volts, samples):
    """The model's windows over the same valid samples as a record."""
    windows = model.dc_windows(parameters, "slow", volts, post.DC_SKIP + samples,
                               terms=AGREEMENT_TERMS, seed=SEED)
    return windows[post.DC_SKIP :]


def characterise(folder):
    path = folder / "parameters.json"
    result = subprocess.run([sys.executable, "-m", "lightshare.characterise", "--out", str(path),
                             "--work", str(folder / "blocks")],
                            cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"lightshare.characterise failed (exit code {result.returncode})")
    return path


def worst_index(values):
    """Index of the largest magnitude (the first, where two are equal)."""
    return int(np.argmax(np.abs(np.asarray(values, dtype=float))))


def print_figure(name, value):
    text = str(value) if isinstance(value, (int, np.integer)) else f"{value:.9g}"
    print(f"{name} = {text}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lightshare.model_bench")
    parser.add_argument("--vdd", type=float, help="supply for the bit check (default SIGNOFF_VDDD)")
    args = parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd = post.supply(args.vdd)

        runs = start_records(folder, header, netlist)
        try:
            parameters_path = characterise(folder)
        finally:
            failures = []
            for volts, run, process, log in runs:
                try:
                    finish_record(run, process, log)
                except RuntimeError as error:
                    failures.append(str(error))
            if failures:
                raise RuntimeError("; ".join(failures))
        parameters = model.load_parameters(parameters_path)

        # agreement over every settled window of the three records
        differences, against, off_rail = [], 0, 0
        for number, (volts, run, _, _) in enumerate(runs):
            output, reference, samples, figures = transistor_windows(run, vdd)
            modelled = model_windows(parameters, volts, samples)
            if modelled.size != output.size:
                raise RuntimeError(f"record {number}: {output.size} transistor windows, {modelled.size} model windows")
            difference = modelled - output
            worst = worst_index(difference)
            differences.append(float(difference[worst]))
            against += figures["decisions_against_x2"]
            off_rail += figures["bit_off_rail"]
            print_figure(f"dc_{number}_input_v", volts)
            print_figure(f"dc_{number}_transistor_error_pct", 100 * float(np.max(np.abs(output - reference))) / FULL_SCALE)
            print_figure(f"dc_{number}_model_error_pct", 100 * float(np.max(np.abs(modelled - reference))) / FULL_SCALE)
            print_figure(f"dc_{number}_agree_error_pct", 100 * abs(differences[-1]) / FULL_SCALE)
            print_figure(f"dc_{number}_windows", output.size)
            print_figure(f"dc_{number}_decisions_against_x2", figures["decisions_against_x2"])
            print_figure(f"dc_{number}_bit_off_rail", figures["bit_off_rail"])
        print_figure("agree_error_pct", 100 * abs(differences[worst_index(differences)]) / FULL_SCALE)
        print_figure("agree_terms", len(AGREEMENT_TERMS))
        print(f"# agreement terms: {' '.join(AGREEMENT_TERMS)} (noise terms off: transistor records are silent)")
        print_figure("decisions_against_x2", against)
        print_figure("bit_off_rail", off_rail)

        # main figures, every term on
        for name, tone in (("sndr_db", SLOW_TONE), ("sndr_fast_db", FAST_TONE)):
            result = model.tone_sndr(parameters, tone["setting"], tone["amplitude_dbfs"], tone["tone_hz"],
                                     tone["band_hz"], samples=SNDR_SAMPLES, terms=model.TERMS, seed=SEED)
            print(f"# {name}: {tone['setting']} setting, {result['amplitude_dbfs']:g} dBFS {result['tone_hz']:.6g} Hz "
                  f"tone, {result['band_hz']:g} Hz band, {result['samples']} samples, terms "
                  f"{' '.join(result['terms'])}, seed {result['seed']}; the amplifier's noise is a .noise "
                  f"estimate (ngspice has no periodic noise analysis)")
            for key, value in result["parameters"].items():
                print(f"# {name} parameter {key} = {value}")
            print_figure(name, result["sndr_db"])
    except (RuntimeError, ValueError) as error:
        print(f"lightshare.model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
