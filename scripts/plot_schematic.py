#!/usr/bin/env python3
import argparse
import io
import os
import re
import sys

import cairosvg
import matplotlib
import numpy as np
from PIL import Image, ImageDraw, ImageFont

WIDTH = 1200                 # of the PNG, pixels
RENDER_SCALE = 5             # the widened sheet is drawn this many times wider than the PNG, then cut and scaled down
MARGIN = 0.15                # canvas added on each side, as a share of the sheet: xschem's text runs past its edge
PAD = 12                     # white border about the drawing in the PNG, pixels
WIDE = 1.0                   # width over height that a wide drawing cut into bands should come near
TALL = 1.2                   # and a tall drawing cut into columns
MOST_PIECES = 2              # more cuts fall inside groups of devices
CAPTION_PX = 15


def canvas(svg_text):
    """The SVG with its sheet widened on every side, so that text which runs past xschem's frame is drawn."""
    root = re.search(r"<svg\b[^>]*>", svg_text)
    if not root:
        sys.exit("error: no <svg> element")
    size = re.search(r'width="([0-9.]+)" height="([0-9.]+)"', root.group(0))
    if not size:
        sys.exit("error: the <svg> element gives no width and height")
    width, height = float(size.group(1)), float(size.group(2))
    dx, dy = MARGIN * width, MARGIN * height
    new_root = root.group(0).replace(
        size.group(0), f'width="{width + 2 * dx:g}" height="{height + 2 * dy:g}" '
                       f'viewBox="{-dx:g} {-dy:g} {width + 2 * dx:g} {height + 2 * dy:g}"')
    return svg_text.replace(root.group(0), new_root, 1)


def drawn(svg_path, pixels):
    """The sheet as a white RGB image `pixels` wide, cropped to what is drawn on it."""
    with open(svg_path) as handle:
        text = canvas(handle.read())
    data = cairosvg.svg2png(bytestring=text.encode(), output_width=pixels)
    image = Image.open(io.BytesIO(data)).convert("RGBA")
    sheet = Image.new("RGBA", image.size, "white")
    sheet.alpha_composite(image)
    sheet = sheet.convert("RGB")
    if not (np.asarray(sheet).min(axis=2) < 235).any():
        sys.exit(f"error: {svg_path} draws nothing")
    return inked(sheet)


def inked(image):
    """The image cropped to what is drawn on it."""
    ink = np.asarray(image).min(axis=2) < 235
    rows, columns = np.nonzero(ink.any(axis=1))[0], np.nonzero(ink.any(axis=0))[0]
    return image.crop((columns[0], rows[0], columns[-1] + 1, rows[-1] + 1))


def blank_runs(image):
    """(start, end) of each run of blank columns."""
    blank = ~(np.asarray(image).min(axis=2) < 235).any(axis=0)
    edges = np.diff(np.concatenate([[0], blank.astype(int), [0]]))
    return list(zip(np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0]))


def bands(image, count):
    """The drawing cut into count bands, one under the other. Each cut is the widest blank gap within a third of a
    band of where an even cut would fall, so that a group of devices stays whole."""
    width, height = image.size
    runs = blank_runs(image)
    cuts = [0]
    for band in range(1, count):
        ideal = band * width / count
        near = [run for run in runs if abs((run[0] + run[1]) / 2 - ideal) < width / count / 3]
        if not near:
            return image
        start, end = max(near, key=lambda run: run[1] - run[0])
        cuts.append(int((start + end) // 2))
    cuts.append(width)
    if count < 2:
        return image
    pieces = [inked(image.crop((low, 0, high, height))) for low, high in zip(cuts[:-1], cuts[1:])]
    gap = height // 16
    stacked = Image.new("RGB", (max(piece.size[0] for piece in pieces),
                                sum(piece.size[1] for piece in pieces) + gap * (len(pieces) - 1)), "white")
    top = 0
    for index, piece in enumerate(pieces):
        if index:
            ImageDraw.Draw(stacked).line([(0, top - gap // 2), (stacked.size[0], top - gap // 2)], fill=(200, 200, 200))
        stacked.paste(piece, (0, top))
        top += piece.size[1] + gap
    return stacked


def rearranged(image):
    """A wide drawing in bands one under the other, a tall one in columns side by side, so that its text is larger."""
    ratio = image.size[0] / image.size[1]
    if ratio > WIDE:
        return bands(image, min(MOST_PIECES, int(round(np.sqrt(ratio / WIDE)))))
    columns = min(MOST_PIECES, int(round(np.sqrt(TALL / ratio))))
    return bands(image.transpose(Image.TRANSPOSE), columns).transpose(Image.TRANSPOSE)


def picture(svg_path, png_path, caption):
    image = rearranged(drawn(svg_path, WIDTH * RENDER_SCALE))
    inner = WIDTH - 2 * PAD
    scale = inner / image.size[0]
    image = image.resize((inner, max(1, int(round(image.size[1] * scale)))), Image.LANCZOS)
    font = ImageFont.truetype(os.path.join(matplotlib.get_data_path(), "fonts", "ttf", "DejaVuSans.ttf"), CAPTION_PX)
    page = Image.new("RGB", (WIDTH, image.size[1] + 2 * PAD + CAPTION_PX + PAD), "white")
    page.paste(image, (PAD, PAD))
    ImageDraw.Draw(page).text((PAD, image.size[1] + 2 * PAD), caption, fill=(90, 90, 90), font=font)
    page.convert("P", palette=Image.ADAPTIVE, colors=64).save(png_path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="A PNG of an xschem schematic from xschem's own SVG export.")
    parser.add_argument("svg")
    parser.add_argument("png")
    parser.add_argument("--caption", required=True)
    args = parser.parse_args(argv)
    print(f"schematic picture from {args.svg}")
    picture(args.svg, args.png, args.caption)
    return 0


if __name__ == "__main__":
    sys.exit(main())
