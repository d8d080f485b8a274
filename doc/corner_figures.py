# =============================================================================
# corner_figures.py  generates noise_offset_corners.png from sign-off values
# =============================================================================
# Generates doc/noise_offset_corners.png from the spec/values.csv of a sign-off
# run of signoff/adc.toml and the limits in signoff/adc.limits.toml. Run from
# the project's root:
#   python3 doc/corner_figures.py build/signoff/adc/spec/values.csv

import csv
import os
import sys
import tomllib
import zlib

import numpy as np

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS  = os.path.join(ROOT, "signoff", "adc.limits.toml")
PNG     = os.path.join(ROOT, "doc", "noise_offset_corners.png")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]

WIDTH   = 800
HEIGHT  = 400
SCALE   = 2

WHITE   = (1.00, 1.00, 1.00)
BLACK   = (0.10, 0.10, 0.10)
GREY    = (0.55, 0.55, 0.55)
LIGHT   = (0.88, 0.88, 0.88)
RED     = (0.80, 0.15, 0.15)
BLUE    = (0.20, 0.40, 0.70)
ORANGE  = (0.85, 0.50, 0.15)


class FigureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Font
# -----------------------------------------------------------------------------
# A 5 by 7 bitmap font, one hexadecimal row a line from the top, bit 4 on the
# left. Only the characters below can be drawn.
GLYPHS = {
    " ": "00 00 00 00 00 00 00", ".": "00 00 00 00 00 0c 0c",
    ",": "00 00 00 00 0c 04 08", "-": "00 00 00 1f 00 00 00",
    "+": "00 04 04 1f 04 04 00", "(": "02 04 08 08 08 04 02",
    ")": "08 04 02 02 02 04 08", "|": "04 04 04 04 04 04 04",
    "_": "00 00 00 00 00 00 1f", ":": "00 0c 0c 00 0c 0c 00",
    "0": "0e 11 13 15 19 11 0e", "1": "04 0c 04 04 04 04 0e",
    "2": "0e 11 01 02 04 08 1f", "3": "1f 02 04 02 01 11 0e",
    "4": "02 06 0a 12 1f 02 02", "5": "1f 10 1e 01 01 11 0e",
    "6": "06 08 10 1e 11 11 0e", "7": "1f 01 02 04 08 08 08",
    "8": "0e 11 11 0e 11 11 0e", "9": "0e 11 11 0f 01 02 0c",
    "C": "0e 11 10 10 10 11 0e", "R": "1e 11 11 1e 14 12 11",
    "V": "11 11 11 11 11 0a 04",
    "a": "00 00 0e 01 0f 11 0f", "b": "10 10 16 19 11 11 1e",
    "c": "00 00 0e 10 10 11 0e", "d": "01 01 0d 13 11 11 0f",
    "e": "00 00 0e 11 1f 10 0e", "f": "06 09 08 1c 08 08 08",
    "g": "00 0f 11 11 0f 01 0e", "h": "10 10 16 19 11 11 11",
    "i": "04 00 0c 04 04 04 0e", "k": "10 10 12 14 18 14 12",
    "l": "0c 04 04 04 04 04 0e", "m": "00 00 1a 15 15 11 11",
    "n": "00 00 16 19 11 11 11", "o": "00 00 0e 11 11 11 0e",
    "p": "00 00 1e 11 1e 10 10", "r": "00 00 16 19 10 10 10",
    "s": "00 00 0e 10 0e 01 1e", "t": "08 08 1c 08 08 09 06",
    "u": "00 00 11 11 11 13 0d", "v": "00 00 11 11 11 0a 04",
    "w": "00 00 11 11 15 15 0a", "x": "00 00 11 0a 04 0a 11",
    "y": "00 00 11 11 0f 01 0e",
}


def glyph(character):
    if character not in GLYPHS:
        raise FigureError(f"no glyph for {character!r}")
    rows = [int(row, 16) for row in GLYPHS[character].split()]
    return np.array([[(row >> (4 - column)) & 1 for column in range(5)]
                     for row in rows], dtype=bool)


# -----------------------------------------------------------------------------
# Canvas
# -----------------------------------------------------------------------------
class Canvas:
    def __init__(self, width, height):
        self.pixels = np.ones((height, width, 3)) * np.array(WHITE)

    def box(self, left, top, right, bottom, colour):
        self.pixels[int(top):int(bottom), int(left):int(right)] = colour

    def hline(self, left, right, y, colour, dash=0):
        for x in range(int(left), int(right)):
            if dash == 0 or (x - int(left)) // dash % 2 == 0:
                self.pixels[int(y), x] = colour

    def text(self, x, y, string, colour=BLACK, anchor="left", scale=SCALE):
        """Draw a string whose top edge is at y, anchored left, centre or right."""
        advance = 6 * scale
        width = advance * len(string) - scale
        if anchor == "centre":
            x -= width / 2
        elif anchor == "right":
            x -= width
        for index, character in enumerate(string):
            mask = np.kron(glyph(character), np.ones((scale, scale), dtype=bool))
            left = int(round(x)) + index * advance
            top = int(round(y))
            region = self.pixels[top:top + 7 * scale, left:left + 5 * scale]
            region[mask] = colour

    def png(self, path):
        image = np.clip(np.round(self.pixels * 255), 0, 255).astype(np.uint8)
        height, width, _ = image.shape
        rows = b"".join(b"\x00" + image[row].tobytes() for row in range(height))

        def chunk(kind, data):
            body = kind + data
            return (len(data).to_bytes(4, "big") + body
                    + zlib.crc32(body).to_bytes(4, "big"))

        header = (width.to_bytes(4, "big") + height.to_bytes(4, "big")
                  + bytes([8, 2, 0, 0, 0]))
        with open(path, "wb") as stream:
            stream.write(b"\x89PNG\r\n\x1a\n")
            stream.write(chunk(b"IHDR", header))
            stream.write(chunk(b"IDAT", zlib.compress(rows, 9)))
            stream.write(chunk(b"IEND", b""))


# -----------------------------------------------------------------------------
# Sign-off figures
# -----------------------------------------------------------------------------
def read_values(path):
    """Noise and residual offset (abs(mean) + 3 sigma) a corner."""
    if not os.path.isfile(path):
        raise FigureError(f"{path}: no such file")
    noise = {}
    offset = {corner: [] for corner in CORNERS}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            try:
                row, where, value = record["row"], record["where"], record["value"]
                number = float(value)
            except (KeyError, TypeError, ValueError):
                raise FigureError(f"{path}: unreadable line {record}") from None
            corner = where.split(",")[0].strip()
            if row == "noise" and corner in CORNERS:
                if corner in noise:
                    raise FigureError(f"{path}: two noise figures at {corner}")
                noise[corner] = number
            elif row == "offset" and corner in CORNERS:
                offset[corner].append(number)
    missing = [corner for corner in CORNERS if corner not in noise]
    if missing:
        raise FigureError(f"{path}: no noise figure at {', '.join(missing)}")

    # The offset row holds mean - 3 sigma and mean + 3 sigma a corner.
    residual = {}
    for corner, bounds in offset.items():
        if len(bounds) != 2:
            raise FigureError(
                f"{path}: {len(bounds)} offset figures at {corner}, expected 2")
        residual[corner] = max(abs(bound) for bound in bounds)
    return noise, residual


def read_limits(path):
    with open(path, "rb") as stream:
        limits = {row["name"]: row for row in tomllib.load(stream)["spec"]}
    try:
        return (limits["noise"]["max"], limits["noise_stretch"]["max"],
                limits["offset"]["max"])
    except KeyError as error:
        raise FigureError(f"{path}: no limit {error}") from None


# -----------------------------------------------------------------------------
# Panels
# -----------------------------------------------------------------------------
def axis_top(largest, step):
    return step * (int(1.15 * largest / step) + 1)


def panel(canvas, left, title, unit, values, lines, step, digits, colour):
    top, bottom, right = 62, 330, left + 340
    largest = max(max(values.values()), max(limit for limit, _ in lines))
    span = axis_top(largest, step)

    def y_of(value):
        return bottom - (bottom - top) * value / span

    canvas.text(left - 40, 14, title)
    canvas.text(left - 40, 36, unit, GREY)

    # grid and ticks
    tick = 0.0
    while tick <= span + 1e-9:
        canvas.hline(left, right, y_of(tick), LIGHT)
        canvas.text(left - 8, y_of(tick) - 7, f"{tick:.{digits}f}", GREY, "right")
        tick += step

    # one bar a corner, its value inside at the foot
    pitch = (right - left) / len(CORNERS)
    for index, corner in enumerate(CORNERS):
        centre = left + pitch * (index + 0.5)
        value = values[corner]
        canvas.box(centre - 28, y_of(value), centre + 28, bottom, colour)
        canvas.text(centre, bottom - 20, f"{value:.{digits + 1}f}", WHITE, "centre")
        canvas.text(centre, bottom + 10, corner, BLACK, "centre")
    canvas.hline(left, right, bottom, BLACK)

    # limit lines, solid for binding rows and dashed for stretch rows
    for limit, dash in lines:
        canvas.hline(left, right, y_of(limit), RED if dash == 0 else GREY, dash)


def legend(canvas, left, y):
    canvas.hline(left, left + 30, y, RED)
    canvas.text(left + 38, y - 7, "limit")
    canvas.hline(left + 120, left + 150, y, GREY, 6)
    canvas.text(left + 158, y - 7, "stretch limit")


def main(arguments):
    if len(arguments) not in (1, 2):
        raise FigureError("usage: corner_figures.py VALUES_CSV [PNG]")
    output = arguments[1] if len(arguments) == 2 else PNG
    noise, residual = read_values(arguments[0])
    noise_max, stretch_max, offset_max = read_limits(LIMITS)

    canvas = Canvas(WIDTH, HEIGHT)
    panel(canvas, 50, "Comparator noise", "uV rms", noise,
          [(noise_max, 0), (stretch_max, 6)], 40.0, 0, BLUE)
    panel(canvas, 450, "Residual offset", "|mean| + 3 sigma, mV", residual,
          [(offset_max, 0)], 0.4, 1, ORANGE)
    legend(canvas, 50, 382)
    canvas.png(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FigureError as error:
        sys.exit(f"corner_figures: {error}")
