# Layout picture tests

import os
import struct
import subprocess
import sys
import tempfile

import klayout.db as db

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "lib", "layout_plot.py")


def plot(gds, png):
    return subprocess.run([sys.executable, SCRIPT, gds, png, "--commit", "0123abc"],
                          capture_output=True, text=True, timeout=120)


def png_size(path):
    with open(path, "rb") as handle:
        header = handle.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is not a PNG"
    return struct.unpack(">II", header[16:24])


def assert_failed(result, png):
    assert result.returncode != 0, "the script passed"
    assert "layout plot failed" in result.stderr, f"no message on stderr: {result.stderr!r}"
    leftovers = [name for name in os.listdir(os.path.dirname(png)) if name.endswith(".png")]
    assert not leftovers, f"a picture was written: {leftovers}"


# Cases

def test_two_metals(folder):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tiny")
    cell.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 100, 10))
    cell.shapes(layout.layer(72, 20)).insert(db.DBox(20, 15, 60, 40))
    gds = os.path.join(folder, "tiny.gds")
    layout.write(gds)
    png = os.path.join(folder, "out", "tiny.png")
    os.makedirs(os.path.dirname(png))

    result = plot(gds, png)
    assert result.returncode == 0, f"the script failed: {result.stderr}"
    assert "top cell tiny, 100.00 x 40.00 um, 2 of 12" in result.stdout, result.stdout
    width, height = png_size(png)
    assert width == 1200, f"width {width}"
    assert 0 < height < width, f"height {height}"
    assert os.path.getsize(png) < 300_000, f"{os.path.getsize(png)} bytes"
    assert os.listdir(os.path.dirname(png)) == ["tiny.png"], "a partial picture was left"


def test_missing_file(folder):
    png = os.path.join(folder, "out", "missing.png")
    os.makedirs(os.path.dirname(png))
    assert_failed(plot(os.path.join(folder, "missing.gds"), png), png)


def test_garbled_file(folder):
    gds = os.path.join(folder, "garbled.gds")
    with open(gds, "wb") as handle:
        handle.write(os.urandom(4096))
    png = os.path.join(folder, "out", "garbled.png")
    os.makedirs(os.path.dirname(png))
    assert_failed(plot(gds, png), png)


def test_no_top_cell(folder):
    gds = os.path.join(folder, "empty.gds")
    db.Layout().write(gds)
    png = os.path.join(folder, "out", "empty.png")
    os.makedirs(os.path.dirname(png))
    assert_failed(plot(gds, png), png)


def main():
    cases = [test_two_metals, test_missing_file, test_garbled_file, test_no_top_cell]
    passed = failed = 0
    for case in cases:
        with tempfile.TemporaryDirectory() as folder:
            try:
                case(folder)
            except Exception as problem:
                failed += 1
                print(f"FAIL {case.__name__}: {type(problem).__name__}: {problem}", flush=True)
            else:
                passed += 1
                print(f"pass {case.__name__}", flush=True)
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
