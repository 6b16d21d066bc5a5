#!/usr/bin/env python3
import argparse
import ast
import json
import pathlib
import re
import resource
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[1]
TESTS = ROOT / "tests" / "logic"
MODULES = ("cocotb_medal_ctrl", "cocotb_search", "cocotb_tracking", "cocotb_duty")
LISTED_MISSES = ROOT / "tests" / "cases" / "logic_listed_misses.txt"


def case_names(module_path):
    """Names of the cocotb tests in a module, read from its source."""
    tree = ast.parse(pathlib.Path(module_path).read_text())
    names = []
    for node in tree.body:
        if not isinstance(node, ast.AsyncFunctionDef):
            continue
        for decorator in node.decorator_list:
            target = decorator.func if isinstance(decorator, ast.Call) else decorator
            if ast.unparse(target) == "cocotb.test":
                names.append(node.name)
    return names


def read_records(path):
    """Check and figure lines by case; a line that does not parse is kept as garbled."""
    cases = {}
    garbled = []
    text = pathlib.Path(path).read_text() if pathlib.Path(path).exists() else ""
    for line in text.splitlines():
        if not line.strip():
            continue
        try:
            entry = json.loads(line)
            case = cases.setdefault(entry["case"], {"checks": [], "figures": {}, "done": False})
            kind = entry["kind"]
            if kind == "check":
                case["checks"].append((str(entry["name"]), bool(entry["passed"]),
                                       str(entry.get("detail", ""))))
            elif kind == "figure":
                case["figures"][str(entry["name"])] = float(entry["value"])
            elif kind == "done":
                case["done"] = True
            else:
                garbled.append(line)
        except (ValueError, KeyError, TypeError):
            garbled.append(line)
    return cases, garbled


def read_listed_misses(path):
    """(case, check) pairs that are known to fail, each with its reason."""
    listed = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split("\t")
        if len(fields) != 3 or not all(field.strip() for field in fields):
            raise ValueError(f"{path}:{number}: expected case, check and reason separated by tabs")
        listed[(fields[0], fields[1])] = fields[2]
    return listed


def split_listed(lines, listed, cases):
    """Failed checks that are listed misses, and listed misses of finished cases that no longer fail."""
    failed = {(name, check[0]) for name, _, _, checks, _, _ in lines for check in checks}
    missed = [key for key in sorted(failed) if key in listed]
    stale = [key for key in listed if key not in failed and cases.get(key[0], {}).get("done")]
    return missed, stale


def read_results(path):
    """Failed cocotb tests by name from the xUnit file, or None when it is missing or garbled."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError):
        return None
    outcome = {}
    for testcase in tree.iter("testcase"):
        failed = testcase.find("failure") is not None or testcase.find("error") is not None
        outcome[testcase.get("name")] = not failed
    return outcome


def tally(expected, cases, garbled, results):
    """Failed checks, with a missing, crashed or unfinished case counted as one failure each."""
    failures = len(garbled)
    checks = len(garbled)
    lines = []
    for name in expected:
        case = cases.get(name, {"checks": [], "figures": {}, "done": False})
        failed = [check for check in case["checks"] if not check[1]]
        case_failures = len(failed)
        case_checks = len(case["checks"])
        problems = []
        if not case["done"]:
            problems.append("did not finish")
        if results is None or not results.get(name, False):
            problems.append("cocotb reports a failure" if results and name in results
                            else "no cocotb result")
        if problems:
            case_failures += 1
            case_checks += 1
        failures += case_failures
        checks += case_checks
        lines.append((name, case_checks, case_failures, failed, problems, case["figures"]))
    for name in sorted(set(cases) - set(expected)):
        failures += 1
        checks += 1
        lines.append((name, 0, 1, [], ["not a case of the bench"], {}))
    return failures, checks, lines


def simulate(folder, record_path, results_path, cases=None):
    from cocotb_tools.runner import get_runner

    # the runner hands its own sys.path to the simulator as PYTHONPATH; benches/ must not come
    # before the root there, or "model" names benches/model.py in place of the model package
    front = [str(TESTS), str(ROOT)]
    sys.path[:] = front + [folder for folder in sys.path
                           if folder not in front and pathlib.Path(folder or ".").resolve() != ROOT / "benches"]
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "medal_ctrl.sv"], hdl_toplevel="medal_ctrl",
                 build_dir=folder / "sim", timescale=("1ns", "1ps"), always=True,
                 log_file=folder / "build.log")
    runner.test(test_module=",".join(MODULES), hdl_toplevel="medal_ctrl",
                build_dir=folder / "sim", test_dir=folder / "run", results_xml=str(results_path),
                extra_env={"MEDAL_LOGIC_RECORD": str(record_path)}, seed=1, log_file=folder / "sim.log",
                test_filter=None if cases is None else r"\.(" + "|".join(cases) + ")$")


def main():
    parser = argparse.ArgumentParser(description="cocotb bench of medal_ctrl on Icarus")
    parser.add_argument("--case", help="run only the cases whose names match this expression")
    args = parser.parse_args()
    folder = ROOT / "build" / "logic_bench"
    folder.mkdir(parents=True, exist_ok=True)
    record_path = folder / "record.jsonl"
    results_path = folder / "results.xml"
    for stale in (record_path, results_path):
        stale.unlink(missing_ok=True)

    expected = [name for module in MODULES for name in case_names(TESTS / f"{module}.py")]
    if args.case:
        expected = [name for name in expected if re.search(args.case, name)]
    if not expected:
        sys.exit("logic bench: no cases found")

    # the runner exits on a simulator error; what it left behind is still judged
    try:
        simulate(folder, record_path, results_path, expected if args.case else None)
    except SystemExit as error:
        print(f"logic bench: simulator exited with {error.code}", file=sys.stderr)
    except Exception as error:
        sys.exit(f"logic bench: could not run: {error}")
    if not results_path.exists() and not record_path.exists():
        for log in (folder / "build.log", folder / "sim.log"):
            text = log.read_text(errors="replace").splitlines() if log.exists() else ["(missing)"]
            print(f"# last lines of {log}:", *text[-30:], sep="\n", file=sys.stderr)
        sys.exit(f"logic bench: no results, see {folder / 'sim.log'}")

    cases, garbled = read_records(record_path)
    results = read_results(results_path)
    failures, checks, lines = tally(expected, cases, garbled, results)
    try:
        listed = read_listed_misses(LISTED_MISSES)
    except (OSError, ValueError) as error:
        sys.exit(f"logic bench: listed misses unreadable: {error}")
    missed, stale = split_listed(lines, listed, cases)

    for name, case_checks, case_failures, failed, problems, figures in lines:
        print(f"{name}_checks = {case_checks}")
        print(f"{name}_failures = {case_failures}")
        for figure, value in figures.items():
            print(f"{name}_{figure} = {value:g}")
        for check_name, _, detail in failed:
            print(f"# miss {name}: {check_name} ({detail})")
        for problem in problems:
            print(f"# miss {name}: {problem}")
    for line in garbled:
        print(f"# garbled record line: {line[:120]}")

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.1f}")
    # a listed miss still counts as a check that failed, but not in the gated figure; a listed
    # miss that passes again counts as a failure until it is taken off the list
    for case, check in missed:
        print(f"# listed miss {case}: {check} ({listed[(case, check)]})")
    for case, check in stale:
        print(f"# listed miss that no longer fails {case}: {check}")
    print(f"checks = {checks}")
    print(f"failed_checks = {failures}")
    print(f"listed_misses = {len(missed)}")
    print(f"failures = {failures - len(missed) + len(stale)}")


if __name__ == "__main__":
    main()
