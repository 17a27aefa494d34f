#!/usr/bin/env python3
"""Both ends of every threshold code on the decode bench at tt, slow and fast, beside the model."""

import argparse
import glob
import math
import os
import re
import subprocess
import sys

from records import ROOT, revision, run_index

# the model owns the index range of every threshold code
sys.path.insert(0, str(ROOT / "model"))
from bench import CODE_RANGES as RANGES  # noqa: E402

CORNERS = ("tt", "slow", "fast")
DECODE_FIGURES = ("bit_errors", "pwd_ns", "threshold_frac", "t_first_bit_us")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)
PWD_LIMIT_NS = 150.0


def sim_command(config, bench, corners, out, cores, at):
    return (["signoff", "sim", config, bench, "--corner", ",".join(corners), "--samples", "0", "-j", str(cores),
             "--out", out] + [argument for name, value in at for argument in ("--at", f"{name}={value}")])


def run_all(commands):
    """Runs the signoff commands side by side, each logging to its --out folder plus .log."""
    processes = []
    for command in commands:
        log = open(command[command.index("--out") + 1] + ".log", "w")
        log.write(" ".join(command) + "\n")
        log.flush()
        processes.append((subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT), log))
    for process, log in processes:
        process.wait()
        log.close()


def figures_of(path):
    if not os.path.isfile(path):
        return {}
    values = {}
    for name, value in FIGURE.findall(open(path).read()):
        try:
            values[name] = float(value)
        except ValueError:
            pass
    return values


def decode_runs(config, out, cores, simulate=True):
    """Transistor figures keyed by (corner, code, index); a run without them gets None."""
    share = max(1, cores // len(RANGES))
    commands = [sim_command(config, "decode", CORNERS, os.path.join(out, f"decode_code{code}"), share,
                            [("index_code", code), ("word_bits", 8), ("vdd_step", 0),
                             ("mod_index", ",".join(f"{m:g}" for m in ends))])
                for code, ends in enumerate(RANGES)]
    if simulate:
        run_all(commands)
    results = {}
    for code, ends in enumerate(RANGES):
        for corner in CORNERS:
            for index in ends:
                runs = [folder for folder in glob.glob(os.path.join(out, f"decode_code{code}", "spec", "decode",
                                                                    f"{corner}_*"))
                        if run_index(folder) is not None and math.isclose(run_index(folder), index)]
                values = figures_of(os.path.join(runs[0], "post.log")) if len(runs) == 1 else {}
                results[(corner, code, index)] = values if all(name in values for name in DECODE_FIGURES) else None
    return results


def model_runs(config, out, cores, simulate=True):
    """The model's code figures keyed by corner, from the model bench's command log."""
    folder = os.path.join(out, "model")
    if simulate:
        run_all([sim_command(config, "model", CORNERS, folder, min(cores, len(CORNERS)), [])])
    return {corner: figures_of(os.path.join(folder, "spec", "model", corner, "command.log")) for corner in CORNERS}


def cell(value, digits):
    if value is None:
        return "no value"
    if math.isinf(value):
        return "a bit lost"
    return f"{value:.{digits}f}"


def write_doc(path, decode, model, command, commit):
    lines = ["# Threshold codes at both ends of their ranges", "",
             "`index_range` selects the C_k units that move from `env_ref` to `env` when stage 1 leaves "
             "reset, so each code suits one range of modulation index. This record runs the decode deck "
             "with the short word 0001 0111 at both ends of every code's range, at tt, slow and fast, on a "
             "0.5 V carrier. The transistor figures are bit errors, pulse-width distortion (PWD), the "
             "stored threshold below the one level as a share of the step, and the time from `en` to the "
             "first correct bit. The model's stored fraction and PWD of the same word come from the model "
             "bench's block runs at the same corner (doc/model.md).", "",
             f"Command: `{command}` at commit {commit}.", ""]
    misses = []
    for corner in CORNERS:
        lines += [f"## {corner}", "",
                  "| Code | Index | Bit errors | PWD (ns) | Stored fraction | First bit (us) | Model fraction | Model PWD (ns) |",
                  "|---|---|---|---|---|---|---|---|"]
        for code, ends in enumerate(RANGES):
            for end, index in zip(("low", "high"), ends):
                run = decode[(corner, code, index)]
                predicted = model.get(corner, {})
                fraction = predicted.get(f"code{code}_{end}_frac")
                pwd_model = predicted.get(f"code{code}_{end}_pwd_ns")
                if run is None:
                    lines.append(f"| {code} | {index:g} | no value | | | | {cell(fraction, 3)} | {cell(pwd_model, 1)} |")
                    misses.append(f"code {code} at {index:g} ({corner}): the run gave no figures")
                    continue
                lines.append(f"| {code} | {index:g} | {run['bit_errors']:.0f} | {run['pwd_ns']:.1f} | "
                             f"{run['threshold_frac']:.3f} | {run['t_first_bit_us']:.2f} | "
                             f"{cell(fraction, 3)} | {cell(pwd_model, 1)} |")
                if run["bit_errors"] > 0 or run["pwd_ns"] > PWD_LIMIT_NS:
                    misses.append(f"code {code} at {index:g} ({corner}): {run['bit_errors']:.0f} bit errors, "
                                  f"{run['pwd_ns']:.1f} ns")
                if code > 0 and not 0.3 <= run["threshold_frac"] <= 0.6:
                    misses.append(f"code {code} at {index:g} ({corner}): stored fraction {run['threshold_frac']:.3f}, "
                                  "outside 0.3 to 0.6")
        lines.append("")
    lines += ["## Misses", "",
              "Misses of the 0.3 to 0.6 aim at the lower ends of codes 1 and 2 come from the size of one unit "
              "(doc/failure_code_granularity.md).", ""]
    lines += [f"- {miss}" for miss in misses] if misses else ["None: every end decoded without error within 150 ns, "
                                                              "and codes 1 to 3 stored 0.3 to 0.6 of the step."]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return misses


BEGIN_MARK = "<!-- generated by scripts/modes.py: begin -->"
END_MARK = "<!-- generated by scripts/modes.py: end -->"


def datasheet_block(decode, command, commit):
    """One table a code, every corner and both ends of its range, transistors only."""
    lines = [f"From `{command}` at commit {commit}, the macro on the extracted core, short word 0001 0111, "
             "0.5 V carrier.", ""]
    for code, ends in enumerate(RANGES):
        lines += [f"Code {code}, index {ends[0]:g} to {ends[1]:g}:", "",
                  "| Corner | Index | Bit errors | PWD (ns) | Stored fraction | First bit (us) |",
                  "|---|---|---|---|---|---|"]
        for corner in CORNERS:
            for index in ends:
                run = decode[(corner, code, index)]
                if run is None:
                    lines.append(f"| {corner} | {index:g} | no value | | | |")
                else:
                    lines.append(f"| {corner} | {index:g} | {run['bit_errors']:.0f} | {run['pwd_ns']:.1f} | "
                                 f"{run['threshold_frac']:.3f} | {run['t_first_bit_us']:.2f} |")
        lines.append("")
    return "\n".join(lines)


def write_datasheet(path, block):
    text = open(path).read()
    if text.count(BEGIN_MARK) != 1 or text.count(END_MARK) != 1 or text.index(END_MARK) < text.index(BEGIN_MARK):
        raise SystemExit(f"modes: {path} needs one begin and one end marker of scripts/modes.py")
    start = text.index(BEGIN_MARK) + len(BEGIN_MARK)
    with open(path, "w") as handle:
        handle.write(text[:start] + "\n" + block.rstrip("\n") + "\n" + text[text.index(END_MARK):])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/askrx.toml")
    parser.add_argument("--out", default="build/modes")
    parser.add_argument("--cores", type=int, default=8)
    parser.add_argument("--doc", default="doc/modes.md")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--commit", default=None, help="commit named in the record; default the tree's revision")
    parser.add_argument("--no-run", action="store_true", help="read the runs already in --out")
    args = parser.parse_args(argv)

    commit = args.commit or revision()
    os.makedirs(args.out, exist_ok=True)
    model = model_runs(args.config, args.out, args.cores, not args.no_run)
    decode = decode_runs(args.config, args.out, args.cores, not args.no_run)
    # the record names the command that made the runs, so a rewrite from them (--no-run) and the
    # commit, which the record names apart, are left out
    given = argv if argv is not None else sys.argv[1:]
    shown, skip = [], False
    for word in given:
        if skip or word == "--no-run":
            skip = False
            continue
        if word == "--commit":
            skip = True
            continue
        shown.append(word)
    command = " ".join(["python3", "scripts/modes.py"] + shown)
    misses = write_doc(args.doc, decode, model, command, commit)
    write_datasheet(args.datasheet, datasheet_block(decode, command, commit))
    print(open(args.doc).read())
    # a run without figures fails the target; misses of the aims are recorded, not fatal
    return 1 if any(run is None for run in decode.values()) or not all(model.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
