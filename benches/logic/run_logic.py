#!/usr/bin/env python3
"""Logic bench of the controller and self-test in Icarus: the March C- bench on the model and the reset test."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RTL = [ROOT / "rtl/kt_ctrl.sv", ROOT / "rtl/kt_bist.sv"]
MODEL = ROOT / "model/koktail_model.sv"
PARAMS = ROOT / "model/params"
TIME_LIMIT = 300


class BenchError(Exception):
    pass


def figure(text, name):
    """The one whole number printed as 'name = N'; a missing, repeated or garbled line fails."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if len(lines) != 1:
        raise BenchError(f"{name} printed {len(lines)} times")
    found = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*", lines[0])
    if not found:
        raise BenchError(f"garbled figure: {lines[0].strip()}")
    return int(found.group(1))


def simulate(top, sources, work, includes=()):
    """Compile with iverilog and run with vvp; either one failing fails the bench."""
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"missing source {source}")
    image = work / f"{top}.vvp"
    compile_command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    compile_command += [f"-I{folder}" for folder in includes]
    compile_command += [str(source) for source in sources]
    runs = [compile_command, ["vvp", "-n", str(image)]]
    output = ""
    for command in runs:
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"{command[0]} could not run: {error}") from error
        (work / f"{top}.{command[0]}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"{command[0]} failed for {top}:\n{result.stdout}{result.stderr}")
        output = result.stdout
    return output


def failed_cases(output):
    """The failing cases of a March C- run, as (name, problem), after checking them against its counts."""
    checks, failures = figure(output, "checks"), figure(output, "failures")
    cases = re.findall(r"^case \S+: (?:ok|FAILED \(.*\))$", output, re.M)
    failed = re.findall(r"^case (\S+): FAILED \((.*)\)$", output, re.M)
    if checks == 0 or len(cases) != checks or len(failed) != failures:
        raise BenchError(f"{checks} checks and {failures} failures counted, {len(cases)} cases and {len(failed)} failures listed")
    return failed


def logic_bench(rtl, model, params, work):
    if not (Path(params) / "koktail_tt.svh").is_file():
        raise BenchError(f"missing model parameters {params}/koktail_tt.svh")
    output = simulate("tb_logic", [HERE / "tb_logic.sv", *rtl, model], work, [params])
    failed = failed_cases(output)
    for name, problem in failed:
        print(f"failed case {name}: {problem}")
    return len(failed)


def reset_test(rtl, work):
    return figure(simulate("tb_reset", [HERE / "tb_reset.sv", *rtl], work), "unknown_outputs")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", nargs="+", type=Path, default=RTL)
    parser.add_argument("--model", type=Path, default=MODEL)
    parser.add_argument("--params", type=Path, default=PARAMS)
    parser.add_argument("--work", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")))
    parser.add_argument("--reset-only", action="store_true", help="run only the reset test")
    options = parser.parse_args()
    options.work.mkdir(parents=True, exist_ok=True)

    try:
        if not options.reset_only:
            failures = logic_bench(options.rtl, options.model, options.params, options.work)
        unknown = reset_test(options.rtl, options.work)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    if not options.reset_only:
        print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
