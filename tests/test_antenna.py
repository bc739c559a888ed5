import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLANTED = ROOT / "tests" / "faults" / "antenna_comb.patch"


def test_planted_comb_fails_the_antenna_check(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    assert PLANTED.read_text().startswith("Deliberate test bug")
    applied = subprocess.run(["patch", "-p1", "-i", str(PLANTED)], cwd=copy, capture_output=True, text=True,
                             timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    result = subprocess.run(["make", "antenna"], cwd=copy, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    assert result.returncode != 0, output[-2000:]
    assert "Antenna violation detected at plane metal4" in output
    found = re.search(r"antenna violations in bowvane_macro: (\d+)", output)
    assert found and int(found.group(1)) > 0, output[-2000:]
