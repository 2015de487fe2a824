import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "titled_png.py"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_the_image_keeps_its_width_and_gains_a_title_band(tmp_path):
    source = tmp_path / "plain.png"
    mpimg.imsave(source, np.zeros((50, 200, 3)))
    result = run(source, tmp_path / "titled.png", "--title", "run x")
    assert result.returncode == 0, result.stderr
    titled = mpimg.imread(tmp_path / "titled.png")
    assert titled.shape[1] == 200
    assert titled.shape[0] == 90
    # the band above the image is white but for the title's text, the image below stays black
    assert titled[-1, 100, :3].max() < 0.1
    assert titled[:40, :, :3].mean() > 0.8


def test_a_missing_image_fails(tmp_path):
    assert run(tmp_path / "none.png", tmp_path / "out.png", "--title", "x").returncode != 0


def test_a_garbled_image_fails(tmp_path):
    source = tmp_path / "bad.png"
    source.write_bytes(b"not a png")
    assert run(source, tmp_path / "out.png", "--title", "x").returncode != 0


def test_a_title_is_required(tmp_path):
    source = tmp_path / "plain.png"
    mpimg.imsave(source, np.zeros((10, 10, 3)))
    assert run(source, tmp_path / "out.png").returncode != 0
