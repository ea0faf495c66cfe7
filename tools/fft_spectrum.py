from __future__ import annotations

import argparse
import pathlib
import re
import struct
import sys
import zlib

import numpy as np

FULL_SCALE_LSB = 512  # amplitude of a full-scale sine of the 10-bit converter
CODES = 1024
MINIMUM_CODES = 8
FLOOR_DB = -120
GRID_DB = 20

# PICTURE
WIDTH, HEIGHT = 800, 400
LEFT, RIGHT, TOP, BOTTOM = 72, 780, 40, 350  # frame, in pixels
SCALE = 2  # pixels per font dot
BACKGROUND = (255, 255, 255)
INK = (0, 0, 0)
GRID = (200, 200, 200)
BAR = (32, 96, 255)
MARKER = (224, 0, 0)

# RECORD KINDS
INTEGER = re.compile(r"[0-9]+")
FIELDS = {  # kind, types of the fields after it
    "cycles": ("integer",),
    "attenuation": ("number",),
    "noise_lsb2": ("number",),
    "align": ("number", "number", "number"),
    "weight": ("name", "number"),
    "code": ("integer",),
    "figure": ("name", "number"),
}

# FONT
GLYPHS = {
    "0": ".###. #...# #..## #.#.# ##..# #...# .###.",
    "1": "..#.. .##.. ..#.. ..#.. ..#.. ..#.. .###.",
    "2": ".###. #...# ....# ...#. ..#.. .#... #####",
    "3": "##### ...#. ..#.. ...#. ....# #...# .###.",
    "4": "...#. ..##. .#.#. #..#. ##### ...#. ...#.",
    "5": "##### #.... ####. ....# ....# #...# .###.",
    "6": "..##. .#... #.... ####. #...# #...# .###.",
    "7": "##### ....# ...#. ..#.. .#... .#... .#...",
    "8": ".###. #...# #...# .###. #...# #...# .###.",
    "9": ".###. #...# #...# .#### ....# ...#. .##..",
    "A": ".###. #...# #...# ##### #...# #...# #...#",
    "B": "####. #...# #...# ####. #...# #...# ####.",
    "C": ".###. #...# #.... #.... #.... #...# .###.",
    "D": "###.. #..#. #...# #...# #...# #..#. ###..",
    "E": "##### #.... #.... ####. #.... #.... #####",
    "F": "##### #.... #.... ####. #.... #.... #....",
    "G": ".###. #...# #.... #.### #...# #...# .####",
    "H": "#...# #...# #...# ##### #...# #...# #...#",
    "I": ".###. ..#.. ..#.. ..#.. ..#.. ..#.. .###.",
    "J": "..### ...#. ...#. ...#. ...#. #..#. .##..",
    "K": "#...# #..#. #.#.. ##... #.#.. #..#. #...#",
    "L": "#.... #.... #.... #.... #.... #.... #####",
    "M": "#...# ##.## #.#.# #.#.# #...# #...# #...#",
    "N": "#...# #...# ##..# #.#.# #..## #...# #...#",
    "O": ".###. #...# #...# #...# #...# #...# .###.",
    "P": "####. #...# #...# ####. #.... #.... #....",
    "Q": ".###. #...# #...# #...# #.#.# #..#. .##.#",
    "R": "####. #...# #...# ####. #.#.. #..#. #...#",
    "S": ".#### #.... #.... .###. ....# ....# ####.",
    "T": "##### ..#.. ..#.. ..#.. ..#.. ..#.. ..#..",
    "U": "#...# #...# #...# #...# #...# #...# .###.",
    "V": "#...# #...# #...# #...# #...# .#.#. ..#..",
    "W": "#...# #...# #...# #.#.# #.#.# #.#.# .#.#.",
    "X": "#...# #...# .#.#. ..#.. .#.#. #...# #...#",
    "Y": "#...# #...# .#.#. ..#.. ..#.. ..#.. ..#..",
    "Z": "##### ....# ...#. ..#.. .#... #.... #####",
    " ": "..... ..... ..... ..... ..... ..... .....",
    "-": "..... ..... ..... ##### ..... ..... .....",
    "+": "..... ..#.. ..#.. ##### ..#.. ..#.. .....",
    "=": "..... ..... ##### ..... ##### ..... .....",
    ".": "..... ..... ..... ..... ..... .##.. .##..",
    ",": "..... ..... ..... ..... .##.. ..#.. .#...",
    ":": "..... .##.. .##.. ..... .##.. .##.. .....",
    "/": "..... ....# ...#. ..#.. .#... #.... .....",
    "(": "...#. ..#.. .#... .#... .#... ..#.. ...#.",
    ")": ".#... ..#.. ...#. ...#. ...#. ..#.. .#...",
    # lower case only for the axis names
    "b": "#.... #.... #.##. ##..# #...# #...# ####.",
    "d": "....# ....# .##.# #..## #...# #...# .####",
    "i": "..#.. ..... .##.. ..#.. ..#.. ..#.. .###.",
    "n": "..... ..... #.##. ##..# #...# #...# #...#",
}
FONT = {character: np.array([[dot == "#" for dot in row] for row in rows.split()]) for character, rows in GLYPHS.items()}
MARKS = "-+=.,:/()"
TITLE_CHARACTERS = set("ABCDEFGHIJKLMNOPQRSTUVWXYZ0123456789 " + MARKS)
ADVANCE = 6 * SCALE
TEXT_HEIGHT = 7 * SCALE


class SpectrumError(RuntimeError):
    pass


# RECORD
def read_record(path: pathlib.Path) -> tuple[int, np.ndarray]:
    cycles, codes = None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        kind, *fields = line.split(",")
        where = f"{path} line {number}"
        if kind not in FIELDS:
            raise SpectrumError(f"{where} is of unknown kind {kind!r}")
        if len(fields) != len(FIELDS[kind]):
            raise SpectrumError(f"{where} has {len(fields)} fields after {kind}, not {len(FIELDS[kind])}")
        for field, type_ in zip(fields, FIELDS[kind]):
            if type_ == "integer" and not INTEGER.fullmatch(field):
                raise SpectrumError(f"{where}: {kind} {field!r} is not a whole number")
            if type_ == "number":
                try:
                    float(field)
                except ValueError:
                    raise SpectrumError(f"{where}: {kind} {field!r} is not a number") from None
        if kind == "cycles":
            if cycles is not None:
                raise SpectrumError(f"{where} is a second cycles line")
            cycles = int(fields[0])
        elif kind == "code":
            code = int(fields[0])
            if code >= CODES:
                raise SpectrumError(f"{where}: code {code} is beyond the {CODES} codes of the converter")
            codes.append(code)

    if cycles is None:
        raise SpectrumError(f"{path} has no cycles line")
    if len(codes) < MINIMUM_CODES:
        raise SpectrumError(f"{path} has {len(codes)} codes, fewer than {MINIMUM_CODES}")
    if not 1 <= cycles <= len(codes) // 2:
        raise SpectrumError(f"{path} has {cycles} cycles, outside bins 1 to {len(codes) // 2} of {len(codes)} codes")
    return cycles, np.array(codes, dtype=float)


# SPECTRUM
def spectrum_dbfs(codes: np.ndarray) -> np.ndarray:
    """Level of bins 1 to N/2 against a full-scale sine."""
    count = len(codes)
    transform = np.fft.rfft(codes - codes.mean())[1:count // 2 + 1]
    power = 2 * np.abs(transform) ** 2 / count**2
    if count % 2 == 0:
        power[-1] /= 2
    with np.errstate(divide="ignore"):
        return 10 * np.log10(power / (FULL_SCALE_LSB**2 / 2))


# DRAWING
def bin_centre(bin_: int, bins: int) -> int:
    return int(LEFT + (bin_ - 0.5) * (RIGHT - LEFT) / bins)


def level_row(level_db: float) -> int:
    return int(round(TOP + (0 - level_db) / (0 - FLOOR_DB) * (BOTTOM - TOP)))


def text_width(text: str) -> int:
    return len(text) * ADVANCE - SCALE


def draw_text(image: np.ndarray, text: str, x: int, y: int) -> None:
    for character in text:
        dots = np.kron(FONT[character], np.ones((SCALE, SCALE), dtype=bool))
        image[y:y + dots.shape[0], x:x + dots.shape[1]][dots] = INK
        x += ADVANCE


def bin_step(bins: int) -> int:
    for step in (1, 2, 5, 10, 20, 50, 100, 200, 500, 1000):
        if bins // step <= 12:
            return step
    return bins


def draw(levels_db: np.ndarray, cycles: int, title: str | None) -> np.ndarray:
    image = np.empty((HEIGHT, WIDTH, 3), dtype=np.uint8)
    image[:] = BACKGROUND
    bins = len(levels_db)

    # GRID AND LEVELS
    for level in range(0, FLOOR_DB - 1, -GRID_DB):
        row = level_row(level)
        image[row, LEFT:RIGHT + 1] = GRID
        label = str(level)
        draw_text(image, label, LEFT - 8 - text_width(label), row - TEXT_HEIGHT // 2)
    draw_text(image, "dBFS", LEFT - 8 - text_width("dBFS"), TOP - 12 - TEXT_HEIGHT)

    # BARS
    slot = (RIGHT - LEFT) / bins
    half = max(0, int(0.3 * slot))
    for bin_, level in enumerate(levels_db, 1):
        if not level > FLOOR_DB:
            continue
        centre = bin_centre(bin_, bins)
        image[level_row(min(level, 0.0)):BOTTOM, centre - half:centre + half + 1] = MARKER if bin_ == cycles else BAR

    # BIN NUMBERS
    step = bin_step(bins)
    for bin_ in sorted({1, *range(step, bins + 1, step)}):
        label = str(bin_)
        draw_text(image, label, bin_centre(bin_, bins) - text_width(label) // 2, BOTTOM + 6)
    draw_text(image, "bin", (LEFT + RIGHT - text_width("bin")) // 2, BOTTOM + 12 + TEXT_HEIGHT)

    # FRAME
    image[[TOP, BOTTOM], LEFT:RIGHT + 1] = INK
    image[TOP:BOTTOM + 1, [LEFT, RIGHT]] = INK

    if title:
        draw_text(image, title, (LEFT + RIGHT - text_width(title)) // 2, TOP - 12 - TEXT_HEIGHT)
    return image


def check_title(title: str) -> None:
    missing = sorted(set(title) - TITLE_CHARACTERS)
    if missing:
        raise SpectrumError(f"the title holds {''.join(missing)!r}, which the font lacks (upper-case letters, digits, spaces and {MARKS} only)")
    if text_width(title) > RIGHT - LEFT - 2 * text_width("dBFS"):
        raise SpectrumError(f"the title is {len(title)} characters, too long for the picture")


# PNG
def chunk(kind: bytes, body: bytes) -> bytes:
    return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))


def text_chunk(keyword: str, text: str) -> bytes:
    return chunk(b"tEXt", keyword.encode("latin-1") + b"\0" + text.encode("latin-1", "backslashreplace"))


def png_bytes(image: np.ndarray, texts: dict[str, str]) -> bytes:
    height, width, _ = image.shape
    rows = np.concatenate([np.zeros((height, 1), dtype=np.uint8), image.reshape(height, 3 * width)], axis=1)  # filter type 0 on every row
    header = struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)
    return (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + b"".join(text_chunk(keyword, text) for keyword, text in texts.items())
            + chunk(b"IDAT", zlib.compress(rows.tobytes(), 9)) + chunk(b"IEND", b""))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="magnitude spectrum of the codes in an fft_record.csv, as a PNG")
    parser.add_argument("record", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--title", help="upper-case letters, digits, spaces and a few marks")
    args = parser.parse_args(argv)
    if not args.record.is_file():
        print(f"fft_spectrum: {args.record} is not a file", file=sys.stderr)
        return 2
    try:
        if args.title:
            check_title(args.title)
        cycles, codes = read_record(args.record)
        levels_db = spectrum_dbfs(codes)
        texts = {"Comment": f"Generated by tools/fft_spectrum.py from {args.record}", "Software": "tools/fft_spectrum.py"}
        if args.title:
            texts["Title"] = args.title
        data = png_bytes(draw(levels_db, cycles, args.title), texts)
        args.png.parent.mkdir(parents=True, exist_ok=True)
        args.png.write_bytes(data)
    except (SpectrumError, OSError, UnicodeDecodeError) as error:
        print(f"fft_spectrum: {error}", file=sys.stderr)
        return 1

    others = np.delete(levels_db, cycles - 1)
    spur = int(np.argmax(others)) + 1
    spur += spur >= cycles
    print(f"fft_spectrum: generated {args.png} from {args.record} ({len(data) / 1024:.1f} kB)")
    print(f"{len(codes)} codes, fundamental bin {cycles} at {levels_db[cycles - 1]:.2f} dBFS, "
          f"largest other bin {spur} at {levels_db[spur - 1]:.2f} dBFS")
    below = [str(bin_) for bin_, level in enumerate(levels_db, 1) if not level > FLOOR_DB]
    if below:
        print(f"below {FLOOR_DB} dBFS, so drawn without a bar: bin {' '.join(below)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
