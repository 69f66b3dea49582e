"""One bench of the project's configuration at tt, nominal devices, through signoff sim; returns its log."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
CONFIG = "signoff/postdiode_tia.toml"


def bench_log(bench, folder, at=None):
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "0", "--out", str(folder)]
    if at:
        command += ["--at", at]
    # signoff sim exits non-zero where a row is missed, so the log decides, not the status
    subprocess.run(command, cwd=ROOT)
    logs = list((Path(folder) / "spec" / bench).glob("*/command.log"))
    if len(logs) != 1:
        raise SystemExit(f"expected one {bench} log under {folder}, found {len(logs)}")
    return logs[0].read_text()
