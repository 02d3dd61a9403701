"""Build and run the logic bench's cocotb cases in Icarus."""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RTL = ROOT / "rtl"

TOPS = {
    "train_top": [HERE / "train_top.sv"],
    "phy": [],
}


def rtl_sources():
    return sorted(RTL.glob("*.sv"))


def build(top, folder, parameters=None):
    """Compile a bench top with every RTL source; return the build folder."""
    from cocotb_tools.runner import get_runner

    for path in (str(ROOT), str(HERE)):
        if path not in sys.path:
            sys.path.insert(0, path)
    name = top + "".join(f"_{key}{value}" for key, value in sorted((parameters or {}).items()))
    build_dir = Path(folder).resolve() / name
    runner = get_runner("icarus")
    runner.build(sources=rtl_sources() + TOPS[top], hdl_toplevel=top, build_dir=build_dir,
                 parameters=parameters or {}, timescale=("1ps", "1ps"), always=True)
    return build_dir


def run(testcase, top, build_dir, case, name):
    """Run one cocotb case with its configuration; return the result it wrote."""
    from cocotb_tools.runner import get_results, get_runner

    for path in (str(ROOT), str(HERE)):
        if path not in sys.path:
            sys.path.insert(0, path)
    build_dir = Path(build_dir)
    run_dir = build_dir / name
    run_dir.mkdir(parents=True, exist_ok=True)
    result_path = run_dir / "result.json"
    result_path.unlink(missing_ok=True)
    case = dict(case, result=str(result_path))
    config_path = run_dir / "case.json"
    config_path.write_text(json.dumps(case))
    runner = get_runner("icarus")
    xml = runner.test(hdl_toplevel=top, hdl_toplevel_lang="verilog", test_module="cases", testcase=testcase,
                      build_dir=build_dir, test_dir=run_dir, results_xml=str(run_dir / "results.xml"),
                      extra_env={"LOGIC_CASE": str(config_path)}, log_file=run_dir / "sim.log")
    total, failed = get_results(xml)
    if total != 1 or failed:
        raise RuntimeError(f"{name}: cocotb case {testcase} failed, see {run_dir / 'sim.log'}")
    if not result_path.is_file():
        raise RuntimeError(f"{name}: case {testcase} wrote no result")
    return json.loads(result_path.read_text())
