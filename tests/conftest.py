import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

# measure caps numpy's thread pool, so it loads first
import measure  # noqa: F401
import numpy as np
import pytest

CHATTER = """
Note: No compatibility mode selected!

Circuit: synthetic run

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1234
"""


class RunFolder:
    def __init__(self, path):
        self.path = path

    def log(self, **values):
        lines = [f"{name} = {value:e}" if isinstance(value, float) else f"{name} = {value}"
                 for name, value in values.items()]
        (self.path / "run.log").write_text(CHATTER + "\n".join(lines) + "\n")

    def table(self, filename, time, columns):
        rows = np.column_stack([time, *columns.values()])
        header = "".join(f" {name:<15}" for name in ["time", *columns])
        np.savetxt(self.path / filename, rows, fmt="% .8e", header=header, comments="")

    @staticmethod
    def uneven_time(stop, mean_step, seed=1):
        steps = np.random.default_rng(seed).uniform(0.3, 1.7, int(stop / mean_step) + 100) * mean_step
        time = np.concatenate([[0.0], np.cumsum(steps)])
        return time[: np.searchsorted(time, stop) + 1]

    def lo_phases(self, edges, period, periods=7, dead_periods=0, edge=30e-12, names=None):
        # trapezoids from 50% rise and fall instants in the first period, repeated every period
        time = self.uneven_time(periods * period, 1e-12)
        columns = {}
        for name, (rise, fall) in edges.items():
            level = np.zeros_like(time)
            for n in range(-2, periods + 3):
                level += np.clip((time - rise - n * period) / edge + 0.5, 0, 1)
                level -= np.clip((time - fall - n * period) / edge + 0.5, 0, 1)
            level[time < dead_periods * period] = 0.0
            columns[(names or {}).get(name, name)] = 0.40 + 0.88 * level
        self.table("lophase.dat", time, columns)

    def script(self, name, argument=True, **settings):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        environment.update(settings)
        command = [sys.executable, str(ROOT / "benches" / f"{name}.py")]
        if argument:
            command.append(str(self.path))
        result = subprocess.run(command,
                                cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
        figures = {}
        for line in result.stdout.splitlines():
            key, _, value = line.partition(" = ")
            figures[key] = float(value)
        return result, figures


@pytest.fixture
def run(tmp_path):
    return RunFolder(tmp_path)
