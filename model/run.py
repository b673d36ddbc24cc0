"""Building the logic for cocotb and running one job of model.jobs."""

import json
import os
import pathlib
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOPS = ("fostile_ctrl", "fostile_logic")


class RunError(RuntimeError):
    pass


def sources(top, folder=RTL):
    # Icarus needs a package ahead of the modules that import it
    files = sorted(pathlib.Path(folder).glob("*.sv"),
                   key=lambda path: (not path.stem.endswith("_pkg"), path.name))
    if not any(path.stem == top for path in files):
        raise RunError("no %s.sv in %s" % (top, folder))
    return files


def available_top(folder=RTL):
    """fostile_logic where it exists, otherwise fostile_ctrl."""
    names = {path.stem for path in pathlib.Path(folder).glob("*.sv")}
    for top in reversed(TOPS):
        if top in names:
            return top
    raise RunError("neither %s in %s" % (" nor ".join(TOPS), folder))


def build(top, folder):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=sources(top), hdl_toplevel=top, build_dir=pathlib.Path(folder) / top,
                 timescale=("1ps", "1ps"), log_file=pathlib.Path(folder) / (top + "_build.log"))
    return runner


def failures(results_xml):
    if not pathlib.Path(results_xml).is_file():
        raise RunError("no results from cocotb in %s" % results_xml)
    tree = ElementTree.parse(results_xml)
    cases = tree.findall(".//testcase")
    if not cases:
        raise RunError("no test case in %s" % results_xml)
    return [case.get("name") for case in cases
            if case.find("failure") is not None or case.find("error") is not None]


def run_job(top, test, job, params_path, folder, name=None):
    """Run model.jobs.TEST on TOP with job (a dict); return the dict that the test writes.

    Jobs of one test run side by side under their own names, which name their files."""
    name = name or test
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = build(top, folder)
    job_path = folder / (name + "_job.json")
    result_path = folder / (name + "_result.json")
    job_path.write_text(json.dumps(job))
    result_path.unlink(missing_ok=True)
    environment = {
        "FOSTILE_JOB": str(job_path),
        "FOSTILE_PARAMS": str(pathlib.Path(params_path).resolve()),
        "FOSTILE_RESULT": str(result_path),
        "PYTHONPATH": os.pathsep.join([str(ROOT)] + [p for p in [os.environ.get("PYTHONPATH")] if p]),
        "COCOTB_LOG_LEVEL": "WARNING",
        "COCOTB_TRUST_INERTIAL_WRITES": "1",
    }
    log = folder / (name + ".log")
    try:
        results_xml = runner.test(test_module="model.jobs", hdl_toplevel=top, testcase=test,
                                  build_dir=folder / top, test_dir=folder / name,
                                  seed=job.get("seed", 1), extra_env=environment, log_file=log)
    except SystemExit:
        raise RunError("cocotb job %s failed; see %s" % (name, log)) from None
    failed = failures(results_xml)
    if failed or not result_path.is_file():
        raise RunError("cocotb job %s failed (%s); see %s" % (name, ", ".join(failed) or "no result",
                                                             log))
    return json.loads(result_path.read_text())
