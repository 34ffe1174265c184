import re
import subprocess

from conftest import ROOT, tool

LIMIT_MV = 1.0


def test_buffer_released_from_vdd_settles_within_a_millivolt_at_ff_hot():
    result = subprocess.run([tool("signoff"), "sim", "signoff/opamp.toml", "startup", "--corner", "ff_hot",
                             "--schematic", "-j", "1"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(r"settle_error_mv\s*=\s*([-+0-9.eE]+)", result.stdout)
    assert len(found) == 1, result.stdout
    assert float(found[0]) <= LIMIT_MV
