import struct
import subprocess
import sys
import zlib
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))

import fft_spectrum  # noqa: E402

COUNT = 128
CYCLES = 11


def sine_codes(count=COUNT, cycles=CYCLES):
    n = np.arange(count)
    return np.round(511.5 + 480 * np.sin(2 * np.pi * cycles * n / count + 0.3)).astype(int)


def write_record(path: Path, codes, extra="") -> Path:
    lines = ["# ideal sine", f"cycles,{CYCLES}", "attenuation,0.95", "weight,A2,141.9"]
    lines += [f"code,{code}" for code in codes] + ["figure,sndr_db,61.9"]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def run(*args):
    return subprocess.run([sys.executable, str(TOOLS / "fft_spectrum.py"), *map(str, args)], capture_output=True, text=True)


def chunks(data: bytes):
    offset = 8
    while offset < len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        yield kind, data[offset + 8:offset + 8 + length]
        offset += 12 + length


def test_an_ideal_sine_is_drawn(tmp_path):
    record = write_record(tmp_path / "fft_record.csv", sine_codes())
    png = tmp_path / "spectrum.png"
    result = run(record, png, "--title", "IDEAL SINE, 128 CODES")
    assert result.returncode == 0, result.stderr

    data = png.read_bytes()
    assert data.startswith(b"\x89PNG\r\n\x1a\n")
    found = list(chunks(data))
    width, height, depth, colour = struct.unpack(">IIBB", found[0][1][:10])
    assert (width, height, depth, colour) == (fft_spectrum.WIDTH, fft_spectrum.HEIGHT, 8, 2)
    texts = [body for kind, body in found if kind == b"tEXt"]
    assert any(b"tools/fft_spectrum.py" in text and str(record).encode() in text for text in texts)

    rows = np.frombuffer(zlib.decompress(b"".join(body for kind, body in found if kind == b"IDAT")), dtype=np.uint8)
    rows = rows.reshape(height, 1 + 3 * width)
    assert not rows[:, 0].any()
    image = rows[:, 1:].reshape(height, width, 3)
    marked = np.all(image == fft_spectrum.MARKER, axis=2)
    columns = np.flatnonzero(marked.any(axis=0))
    assert fft_spectrum.bin_centre(CYCLES, COUNT // 2) in columns
    assert columns.min() > fft_spectrum.bin_centre(CYCLES - 1, COUNT // 2)
    assert columns.max() < fft_spectrum.bin_centre(CYCLES + 1, COUNT // 2)


def test_the_fundamental_reads_its_level():
    levels = fft_spectrum.spectrum_dbfs(sine_codes().astype(float))
    assert levels[CYCLES - 1] == pytest.approx(20 * np.log10(480 / 512), abs=0.02)
    assert np.argmax(levels) == CYCLES - 1


@pytest.mark.parametrize("case", ["missing", "short", "not an integer", "unknown kind", "no cycles", "lower-case title"])
def test_a_bad_record_writes_no_picture(tmp_path, case):
    record = tmp_path / "fft_record.csv"
    title = []
    if case == "short":
        write_record(record, sine_codes()[:7])
    elif case == "not an integer":
        write_record(record, sine_codes(), "code,51.5\n")
    elif case == "unknown kind":
        write_record(record, sine_codes(), "gain,1.0\n")
    elif case == "no cycles":
        write_record(record, sine_codes())
        record.write_text(record.read_text().replace(f"cycles,{CYCLES}\n", ""))
    elif case == "lower-case title":
        write_record(record, sine_codes())
        title = ["--title", "Ideal sine"]
    png = tmp_path / "spectrum.png"
    result = run(record, png, *title)
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert not png.exists()
