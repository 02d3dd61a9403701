"""Build and run the data-path cocotb benches in Icarus."""

import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = pathlib.Path(__file__).resolve().parent
RTL = ROOT / "rtl"

# Bench top, RTL sources, test module, number of cocotb tests
BENCHES = [
    ("code_pair", ["enc_11b7t", "dec_11b7t"], "code_tests", 3),
    ("prbs_pair", ["prbs_gen", "prbs_check"], "prbs_tests", 4),
    ("ring_pair", ["rx_ring", "des8to32"], "ring_tests", 1),
    ("link", ["prbs_gen", "enc_11b7t", "gearbox_tx", "tx_datapath",
              "prbs_check", "dec_11b7t", "gearbox_rx", "rx_datapath"], "link_tests", 2),
]


def run(folder, benches=None, rtl=RTL):
    """Run every bench in folder; return failures, round-trip patterns and checks."""
    from cocotb_tools.runner import get_results, get_runner

    # The runner hands its own sys.path to the simulator as PYTHONPATH
    for path in (str(ROOT), str(HERE)):
        if path not in sys.path:
            sys.path.insert(0, path)

    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    tally = folder / "tally.jsonl"
    tally.unlink(missing_ok=True)
    failures = 0
    for top, modules, test_module, expected in BENCHES:
        if benches is not None and top not in benches:
            continue
        print(f"datapath: building {top}", flush=True)
        build = folder / top
        sources = [pathlib.Path(rtl) / f"{module}.sv" for module in modules] + [HERE / f"{top}.sv"]
        runner = get_runner("icarus")
        runner.build(sources=sources, hdl_toplevel=top, build_dir=build,
                     timescale=("1ps", "1ps"), always=True)
        print(f"datapath: running {test_module} on {top}", flush=True)
        results = build / "results.xml"
        results.unlink(missing_ok=True)

        # Under pytest the runner exits on a failed test, so take the counts from
        # the results file it wrote; a run that wrote none fails in get_results
        try:
            runner.test(hdl_toplevel=top, test_module=test_module, build_dir=build, test_dir=build,
                        results_xml=str(results), extra_env={"DATAPATH_TALLY": str(tally)})
        except SystemExit as stop:
            print(f"datapath: {top}: the runner stopped with {stop.code}", flush=True)
        total, failed = get_results(results)
        if total != expected:
            raise RuntimeError(f"{top}: {total} cocotb tests ran, {expected} expected")
        print(f"datapath: {top}: {total} tests, {failed} failed", flush=True)
        failures += failed

    rows = [json.loads(line) for line in tally.read_text().splitlines()] if tally.exists() else []
    rings = [row["ring"] for row in rows if "ring" in row]
    summary = {"failures": failures,
               "roundtrip_patterns": sum(row["roundtrip_patterns"] for row in rows),
               "checks": sum(row["checks"] for row in rows),
               "ring": rings[0] if len(rings) == 1 else None}
    print(f"datapath: {summary}", flush=True)
    return summary


if __name__ == "__main__":
    chosen = sys.argv[2:] or None
    result = run(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "datapath", chosen)
    sys.exit(1 if result["failures"] else 0)
