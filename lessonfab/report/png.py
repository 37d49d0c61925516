"""A tiny PNG writer (zlib and struct only: the project has no plotting package) and the
Monte Carlo histogram drawn with it: grey bars, the nominal device as a red line, the
mean as a blue one. No text in the picture: its range and bins are stated beside it."""
import struct
import zlib
from pathlib import Path

WIDTH, HEIGHT, MARGIN = 420, 160, 10
BAR, NOMINAL, MEAN, AXIS, BACK = (120, 120, 120), (200, 30, 30), (30, 60, 200), (0, 0, 0), (255, 255, 255)


def write_png(path: Path, pixels: list) -> None:
    """pixels: rows of (r, g, b) tuples, all rows the same length."""
    h, w = len(pixels), len(pixels[0])
    raw = b"".join(b"\x00" + bytes(c for px in row for c in px) for row in pixels)

    def chunk(kind: bytes, data: bytes) -> bytes:
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)
    png = b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", w, h, 8, 2, 0, 0, 0)) + \
        chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b"")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_bytes(png)


def histogram(values: list, path: Path, bins: int = 24, nominal: float | None = None) -> dict:
    """Draw the histogram; returns {'lo', 'hi', 'bin', 'counts'} (the picture's scale)."""
    v = [x for x in values if x is not None]
    lo, hi = min(v + ([nominal] if nominal is not None else [])), max(v + ([nominal] if nominal is not None else []))
    if hi == lo:
        hi = lo + 1e-12
    width = (hi - lo) / bins
    counts = [0] * bins
    for x in v:
        counts[min(bins - 1, int((x - lo) / width))] += 1
    img = [[BACK] * WIDTH for _ in range(HEIGHT)]
    plot_w, plot_h = WIDTH - 2 * MARGIN, HEIGHT - 2 * MARGIN
    top = max(counts)
    xpix = lambda x: MARGIN + min(plot_w - 1, int((x - lo) / (hi - lo) * plot_w))
    for i, c in enumerate(counts):
        x0, x1 = MARGIN + i * plot_w // bins, MARGIN + (i + 1) * plot_w // bins - 1
        for y in range(HEIGHT - MARGIN - round(c / top * plot_h), HEIGHT - MARGIN):
            for x in range(x0, x1):
                img[y][x] = BAR
    for x in range(MARGIN, WIDTH - MARGIN):
        img[HEIGHT - MARGIN][x] = AXIS
    mean = sum(v) / len(v)
    for val, colour in ((mean, MEAN), (nominal, NOMINAL)):
        if val is not None:
            for y in range(MARGIN, HEIGHT - MARGIN):
                img[y][xpix(val)] = colour
    write_png(path, img)
    return {"lo": lo, "hi": hi, "bin": width, "counts": counts}
