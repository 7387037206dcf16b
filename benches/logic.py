#!/usr/bin/env python3
"""logic bench: clockgen_logic on Icarus under cocotb, against the sampled model."""
import argparse
import ast
import json
import os
import pathlib
import resource
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "logic"
VENV = ROOT / "build" / "venv"
VENV_PYTHON = VENV / "bin" / "python"
SEED = 1


class BenchError(RuntimeError):
    pass


def ensure_cocotb():
    """Re-runs the bench under the project's venv when this Python has no cocotb."""
    try:
        import cocotb_tools.runner  # noqa: F401
        return
    except ImportError:
        pass
    if pathlib.Path(sys.prefix).resolve() == VENV.resolve():
        sys.exit("logic bench: build/venv has no cocotb; make test installs requirements.txt there")
    if not VENV_PYTHON.exists():
        sys.exit(f"logic bench: no cocotb here and no {VENV_PYTHON.relative_to(ROOT)}; make test creates it")
    os.execv(str(VENV_PYTHON), [str(VENV_PYTHON), *sys.argv])


def case_names(module=CASES / "cases.py"):
    """Names of the cocotb tests in the case module, in file order."""
    names = []
    for node in ast.parse(module.read_text()).body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    if not names:
        raise BenchError(f"no cocotb tests in {module}")
    return names


def case_results(path):
    """{case: passed} from cocotb's xUnit results."""
    if not path.is_file():
        raise BenchError(f"the simulation left no results file {path}")
    results = {}
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        results[case.get("name")] = not failed
    return results


def read_entries(path):
    if not path.is_file():
        raise BenchError("the cases wrote no figures")
    return [json.loads(line) for line in path.read_text().splitlines()]


def read_figures(path):
    """reset_unknowns and the worst watchdog_ns from the cases' figure lines."""
    unknowns, restores = [], []
    for entry in read_entries(path):
        if "reset_unknowns" in entry:
            unknowns.append(int(entry["reset_unknowns"]))
        if "watchdog_ns" in entry:
            restores.append(float(entry["watchdog_ns"]))
    if not unknowns:
        raise BenchError("the reset test gave no count of unknown outputs")
    if not restores:
        raise BenchError("no lost-pulse case measured a restore time")
    return max(unknowns), max(restores)


def simulate(folder):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = folder / "sim_build"
    runner.build(
        sources=sorted((ROOT / "rtl").glob("*.sv")),
        hdl_toplevel="clockgen_logic",
        build_dir=build,
        timescale=("1ns", "1fs"),
        always=True,
        log_file=folder / "build.log",
    )
    results = folder / "results.xml"
    figures = folder / "figures.jsonl"
    figures.unlink(missing_ok=True)
    # The runner hands this process's sys.path to the simulator as PYTHONPATH
    sys.path[:0] = [str(CASES), str(ROOT)]
    try:
        runner.test(
            test_module="cases",
            hdl_toplevel="clockgen_logic",
            build_dir=build,
            test_dir=folder,
            results_xml=str(results),
            seed=SEED,
            extra_env={"LOGIC_FIGURES": str(figures)},
            log_file=folder / "sim.log",
        )
    except SystemExit as stop:
        raise BenchError(f"the simulation stopped with {stop.code}; see {folder / 'sim.log'}") from None
    return results, figures


def print_cpu():
    """CPU time of the bench and the simulator it ran, also after a failed run."""
    used = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    print(f"# cpu {used / 60:.1f} min", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    args = parser.parse_args()
    ensure_cocotb()

    folder = pathlib.Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        names = case_names()
        results_path, figures_path = simulate(folder)
        results = case_results(results_path)
        missing = [name for name in names if name not in results]
        if missing:
            raise BenchError(f"cases that never ran: {', '.join(missing)}")
        unknowns, watchdog = read_figures(figures_path)
    except BenchError as error:
        print(f"# logic bench failed: {error}")
        print_cpu()
        return 1

    for name in names:
        print(f"# {name}: {'pass' if results[name] else 'FAIL'}")
    for entry in read_entries(figures_path):
        if "note" in entry:
            print(f"# {entry['note']}")
    print("# plant: model.params.typical(), or the ss_hot fit in tests/cases where a case names ss_hot; "
          "Icarus, cocotb seed 1")
    print(f"failures = {sum(not passed for passed in results.values())}")
    print(f"cases = {len(results)}")
    print(f"reset_unknowns = {unknowns}")
    print(f"watchdog_ns = {watchdog:.3f}")
    print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
