"""The model's VDD_AO checks (review case C4): absent, tied to VOUT from the start, moved onto VOUT"""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/sigrail_ctrl.sv", "model/sigrail_rnm.sv", "benches/model/enable_tb.sv"]


def test_enable_record_flags_each_vddao_fault(tmp_path):
    print("the model's enable record in Icarus: three loads, then VDD_AO at 0 V, tied to VOUT, moved onto VOUT")
    image = str(tmp_path / "enable.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-o", image] + [os.path.join(ROOT, path) for path in SOURCES],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    done = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=tmp_path, timeout=600)
    log = done.stdout + done.stderr
    print(log[-2000:])
    assert "$finish called" in log
    assert re.search(r"^vddao_faults = 3$", log, re.M), "each of the three VDD_AO faults must be flagged once"
    assert len(re.findall(r"^ERROR: .*VDD_AO is 0\.000 V while EN is high", log, re.M)) == 2
    assert len(re.findall(r"^ERROR: .*VDD_AO follows VOUT", log, re.M)) == 1
    assert re.search(r"^PASS: enable, disable and VDD_AO checks$", log, re.M)
    assert "FAIL" not in log
