import re
import shutil

from conftest import magic


def test_lone_ring_extracts_to_one_net_on_ring(built, tmp_path):
    shutil.copy(built / "guard_ring_p_w5_h5.mag", tmp_path)
    result = magic("load guard_ring_p_w5_h5\nextract all\next2spice lvs\next2spice\nquit -noprompt\n", tmp_path)
    netlist = tmp_path / "guard_ring_p_w5_h5.spice"
    assert netlist.exists(), result.stdout + result.stderr
    text = netlist.read_text()
    subcircuit = re.search(r"^\.subckt guard_ring_p_w5_h5 (.*)$", text, re.MULTILINE)
    assert subcircuit, text
    assert subcircuit.group(1).split() == ["RING"]
    devices = [line for line in text.splitlines() if line and line[0] in "XxMmCcRrDdQq"]
    assert devices == []
