# The cell taken through the steps of adding a cell

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "adding"


def test_new_cell_builds_from_another_folder(tmp_path):
    print(f"building ep12_nand3_1 from {CASE} into {tmp_path}")
    result = subprocess.run([sys.executable, "-m", "epstick", "--sources", str(CASE),
                             "--out", str(tmp_path), "ep12_nand3_1"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    lef = (tmp_path / "lef" / "ep12_nand3_1.lef").read_text()
    assert "SIZE 1.840 BY 4.080 ;" in lef
    for view in ("spice/ep12_nand3_1.spice", "sticks/ep12_nand3_1.stk", "gds/ep12_nand3_1.gds",
                 "mag/ep12_nand3_1.mag"):
        assert (tmp_path / view).is_file(), view

