# ------------------------------------------------------------------------------
# test_draw_together.py  the kit-PCell drawings keep their temp files apart
# ------------------------------------------------------------------------------
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("script", ["draw_sampler", "draw_comparator"])
def test_drawing_leaves_the_shared_temp_path_alone(tmp_path, script):
    """The kit's library writes each PCell module to <temp>/<name>_pre.py and
    removes it once loaded, so the sign-off's parallel runs, which start both
    drawings at once, removed each other's files. Here another drawing's file
    stands at that path, as a folder that no one can write over."""
    temp = tmp_path / "temp"
    (temp / "bondpad_code_pre.py").mkdir(parents=True)
    output = tmp_path / f"{script}.gds"
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / f"{script}.py"),
                          "--output", str(output)], cwd=ROOT, capture_output=True, text=True,
                         env={**os.environ, "TMPDIR": str(temp)}, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    assert output.stat().st_size > 0
    assert sorted(path.name for path in temp.iterdir()) == ["bondpad_code_pre.py"]
