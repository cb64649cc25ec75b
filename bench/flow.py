"""Flow bench: pll_ctrl through the stock OpenROAD flow (flow/run.sh), then one timing session a Liberty corner."""

import os
import shutil
import subprocess
import time

from bench.ngspice import ROOT, SimulationError, figure, folder, guarded, say, supervise
from meas.flow import design_metrics, route_violations, timing

FLOW_HOME = "/opt/orfs/flow"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "pll_ctrl" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "pll_ctrl" / "base"
CORNERS = ("slow", "fast")
CORES = 2
# inside the 20 minutes that signoff/pll.toml gives the whole bench; the flow took about 4 minutes in CI
FLOW_MINUTES = 15
TIMING_MINUTES = 2


def execute(command, log, minutes, environment=None):
    """Run a command with its output in log; returns its wall and CPU seconds, children included. A non-zero
    exit or a time-out raises."""
    started = time.monotonic()
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                   env=environment, start_new_session=True)
        code, cpu = supervise(process, minutes, f"{command[0]} (see {log})", group=True)
    if code != 0:
        raise SimulationError(f"{' '.join(map(str, command))} exit {code}; see {log}")
    return time.monotonic() - started, cpu


def read(path):
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    return path.read_text(errors="replace")


def main():
    top = folder()
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            raise SimulationError(f"{tool} is not on PATH")
    flow_home = os.environ.get("FLOW_HOME") or FLOW_HOME
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise SimulationError(f"no OpenROAD flow under {flow_home}")
    environment = {**os.environ, "FLOW_HOME": flow_home, "NUM_CORES": str(CORES)}

    # a stale result must not stand in for this run's
    shutil.rmtree(WORK, ignore_errors=True)
    wall, cpu = execute([str(ROOT / "flow" / "run.sh")], top / "flow.log", FLOW_MINUTES, environment)
    say(f"flow: {wall:.0f} s of wall time, {cpu:.0f} s of CPU")

    figures = {}
    for corner in CORNERS:
        report = top / f"timing_{corner}.rpt"
        session = {**environment, "PLL_CTRL_CORNER": corner, "PLL_CTRL_RESULTS": str(RESULTS),
                   "PLL_CTRL_PROJECT": str(ROOT)}
        seconds, used = execute(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                                 str(ROOT / "flow" / "timing.tcl")], report, TIMING_MINUTES, session)
        wall, cpu = wall + seconds, cpu + used
        result = timing(read(report), corner)
        say(f"{corner}: {result} (the drivers without parasitics are listed in {report.name})")
        figures[corner] = result

    violations = route_violations(read(LOGS / "5_2_route.log"))
    metrics = design_metrics(read(LOGS / "6_report.json"))

    for corner in CORNERS:
        figure(f"{corner}_setup_slack_ns", figures[corner]["setup_slack_ns"])
        figure(f"{corner}_hold_slack_ns", figures[corner]["hold_slack_ns"])
    figure("route_violations", violations)
    figure("electrical_violations", sum(figures[corner]["electrical_violations"] for corner in CORNERS))
    figure("cells", metrics["cells"])
    figure("cell_area_um2", metrics["cell_area_um2"])
    figure("core_area_um2", metrics["core_area_um2"])
    figure("wall_s", wall)
    figure("cpu_s", cpu)


if __name__ == "__main__":
    guarded(main, "flow")
